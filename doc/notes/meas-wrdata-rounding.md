# Supply average refused at the stop time

## 1 Seen

An average of the supply current over the whole record, from 0 to eight VCO periods (3.333 ns), was refused with "window runs outside the data". The window and the record ended at the same instant.

## 2 Cause

wrdata prints nine significant digits. The last time point of the table was written a rounding step below the stop time computed in Python, so the window's end fell past the last sample. Every bench that averages up to its stop time would have failed the same way.

## 3 Fix

`average` clips a window end that lies outside the data by no more than 1e-6 of the record span, and still refuses anything larger. Repeated time points, which the same rounding can produce near a breakpoint, are accepted, and only a time step backward is refused.

## 4 Run

The case needs no simulation and so no corner. It was shown on the generated table tests/cases/supply.txt by

    python3 -c "from whirl import measure as m; t, i = m.read_signals('tests/cases/supply.txt', 'time', 'i(vdd)'); print(m.average(t, i, 0, 8 / 2.4e9))"

from the repository root. It is kept as test_supply_average in tests/test_measure.py.
