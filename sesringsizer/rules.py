"""sky130A drawing rules used by the layout generators and by the netlist template, in um."""

# contacted source and drain: poly to licon, licon, diffusion enclosure of licon
POLY_LICON_SPACE = 0.055
LICON = 0.17
DIFF_LICON_ENCLOSURE = 0.06
SD_LENGTH = POLY_LICON_SPACE + LICON + DIFF_LICON_ENCLOSURE


def diffusion(w_um, fingers=1):
    """Drain and source area (um2) and perimeter (um) of a device whose outer diffusions are contacted."""
    area = round(w_um * SD_LENGTH, 6)
    perimeter = round(2 * (w_um + SD_LENGTH), 6)
    return {"ad": area, "as": area, "pd": perimeter, "ps": perimeter}
