"""The calibration's six-bit successive-approximation search, on DAC currents and a comparator offset."""

import numpy as np

BITS = 6
MIDSCALE = 1 << (BITS - 1)


def search(pretrim, dac, comparator_offset, half_unit):
    """Code that the search settles on.

    pretrim: DC load current at midscale with the centring sink off, A, positive from ELP to ELN.
    dac: the DAC's output current into LOADP at each of the 64 codes, A.
    comparator_offset: input offset across the dummy, as a current through it, A.
    half_unit: the centring sink, on during calibration.
    COMP is high when current flows from ELP to ELN through the dummy.
    """
    dac = np.asarray(dac, dtype=float)
    if dac.shape != (1 << BITS,):
        raise ValueError(f"the DAC table has {dac.size} codes, expected {1 << BITS}")
    # The centring sink lowers the dummy current, which centres the residual only when the DAC
    # adds current as the code rises.
    if not dac[-1] > dac[0]:
        raise ValueError("the DAC table must rise with the code for the centring sink to centre")

    code = 0
    for bit in range(BITS - 1, -1, -1):
        trial = code | (1 << bit)
        dummy = pretrim + dac[trial] - dac[MIDSCALE] - half_unit
        high = dummy + comparator_offset > 0
        # keep the bit while the dummy still asks for the current it adds
        if not high:
            code = trial
    return code


def drive_current(pretrim, dac, code, shift):
    """DC load current in drive: the centring sink is off, and the shift from calibration applies."""
    return pretrim + dac[code] - dac[MIDSCALE] + shift
