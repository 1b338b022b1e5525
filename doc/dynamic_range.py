import math


def dynamic_range(well_e, lcg_range_e, hcg_read_e, lcg_read_e):
    """Single-exposure DR and the SNR of the first LCG sample at the HCG well, in dB.

    DR is the LCG full scale over the HCG read noise. At the transition the signal is
    the HCG well, read through LCG with its shot noise and the LCG read noise.
    """
    values = (well_e, lcg_range_e, hcg_read_e, lcg_read_e)
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise ValueError(f"well, LCG range and read noises must be positive, got {values}")
    if not lcg_range_e > well_e:
        raise ValueError(f"the LCG range ({lcg_range_e:g} e) must exceed the HCG well ({well_e:g} e)")
    dr_db = 20 * math.log10(lcg_range_e / hcg_read_e)
    snr_db = 20 * math.log10(well_e / math.sqrt(well_e + lcg_read_e ** 2))
    return dr_db, snr_db
