False margin from the rotated butterfly
=======================================

With two inverters of gain 0.5, whose curves cross only once (straight-line curves that
tests/test_snm.py builds, not a simulated cell), a plain maximum of the rotated gap reported 133 mV on
each side although the cell has no second stable state. The hold SNM code now counts only
lobes that are closed by a crossing on both sides, and tests/test_snm.py keeps the case.
