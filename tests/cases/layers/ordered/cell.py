from ordered.kit import VDD

SWING = 0.8 * VDD
