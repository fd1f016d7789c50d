VDD = 1.2
