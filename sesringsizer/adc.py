import math

SAMPLE_MHZ = 100.0


class AdcError(Exception):
    pass


def effective_frequency(cells, f_osc):
    """Equation (5) of the reduced-overhead paper: f_eff = N x f_osc."""
    return cells * f_osc


def cells_for(f_eff, f_osc, least=3):
    """The fewest cells, an odd number of at least three, that give an effective frequency of f_eff."""
    if not (f_eff > 0 and f_osc > 0):
        raise AdcError(f"an effective frequency of {f_eff} and an oscillation of {f_osc} must both be positive")
    cells = max(least, math.ceil(f_eff / f_osc - 1e-9))
    return cells if cells % 2 else cells + 1


def resolution_bits(f_tune, cells, f_sample=SAMPLE_MHZ):
    """Equation (3) of the ultrasonic VCO ADC paper: log2(f_tune / f_sample x N), frequencies in one unit."""
    if not (f_tune > 0 and f_sample > 0 and cells > 0):
        raise AdcError(f"a tuning range of {f_tune}, a sample rate of {f_sample} and {cells} cells must all be positive")
    return math.log2(f_tune / f_sample * cells)


def sample_rate(design):
    """The design file's sample rate in MHz, 100 MHz when it names none."""
    value = design.get("adc", {}).get("fs_mhz", SAMPLE_MHZ)
    if not isinstance(value, (int, float)) or value <= 0:
        raise AdcError(f"[adc] fs_mhz is {value!r}, not a positive number of MHz")
    return float(value)
