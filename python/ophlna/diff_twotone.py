from .benches import twotone_bench


def bench():
    # the deck writes the differential load voltage as vout, so the single-ended post applies
    return twotone_bench()
