"""pewlc sizer: a PVT-aware Cuckoo Search that sizes the VCO core through ngspice.

The algorithm and its fitness follow the thesis on Cuckoo Search for automated CMOS analog
design (section 2.3 for the algorithm, section 4.2 for the fitness, section 5.3 for PVT).
Run it with `python3 -m sizer --out runs/sizer --workers N`.
"""


class SizerError(Exception):
    """A problem that stops the sizer: bad input, a missing file, or an ngspice run that
    ended in none of the expected ways (see sizer.ngspice.classify_log)."""
