from ordered import cell, kit

HEADROOM = kit.VDD - cell.SWING
