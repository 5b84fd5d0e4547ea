"""Pre-trim DC load current from the master's mismatch terms."""

import math


def branch_gain(r_deg, gm):
    """Load current per unit of branch current mismatch: (R_deg/2 + 1/gm)/Rs, without the 1/Rs."""
    return r_deg / 2 + 1 / gm


def pretrim_sigma(r_s, pair_vt_sigmas, branch_sigmas, r_deg, gm):
    """Standard deviation of the untrimmed load current, A.

    pair_vt_sigmas: VT offset of each pair, V. They enter as 1/Rs.
    branch_sigmas: current mismatch of each branch (tails, folding sinks, mirror load), A.
    """
    gain = branch_gain(r_deg, gm) / r_s
    total = sum((sigma / r_s) ** 2 for sigma in pair_vt_sigmas)
    total += sum((sigma * gain) ** 2 for sigma in branch_sigmas)
    return math.sqrt(total)
