# ============================================================================
# settling.py    DAC settling error at the comparator clock edge
# ============================================================================


class DacSettling:
    """Share of each top-plate step still missing when clk_cmp rises.

    A negative share is a lag, a positive one an overshoot. release applies to
    the first decision after the top switch opens, which also carries the
    switch's charge and the vcm step. step applies to every later bit, where
    the controller changes d at the rising edge and the comparator fires half
    a clock later.
    """

    def __init__(self, release=0.0, step=0.0):
        for share in (release, step):
            if not -1 < share < 1:
                raise ValueError(f"settling share {share!r} is not within -1 to 1")
        self.release = float(release)
        self.step = float(step)

    def at_decision(self, final, previous, first):
        share = self.release if first else self.step
        return final + share * (final - previous)
