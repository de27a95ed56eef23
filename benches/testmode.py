import os

from static_deck import CELLS, simulate, state
from tester import read_error
from tester.plan import default_selection
from testmode_figures import spare_readings

vdd = float(os.environ["SIGNOFF_VDD"])
temp = float(os.environ["SIGNOFF_TEMP"])
base = default_selection()


def toggled(cell, unit):
    bits = list(base)
    bits[cell.first_bit + unit] ^= 1
    return tuple(bits)


spares = [(cell, unit) for cell in CELLS for unit in range(cell.spares)]

# normal mode at code 255, then each spare toggled
normal = [state(vdd, 255, base)] + [state(vdd, 255, toggled(cell, unit)) for cell, unit in spares]

# test mode, each cell with its own spares toggled
test = []
for cell in CELLS:
    test.append(state(vdd, selection=base, address=cell.address))
    test += [state(vdd, selection=toggled(cell, unit), address=cell.address) for unit in range(cell.spares)]

# one sweep for both modes, at one supply and temperature, so one operating point
rows = simulate({"spares": (normal + test, vdd, (temp,), "bectrim normal-mode contributions and test-mode readings")})
rows = rows["spares"][temp]
full = rows[0][0]
mean_unit = full / 255

readings, contributions = spare_readings([row[1] for row in rows[len(normal):]],
                                        [row[0] for row in rows[:len(normal)]])
worst = read_error(readings, contributions, mean_unit).worst_pct

print(f"read_error_pct = {worst:.5f}")
print(f"mean_unit_ua = {mean_unit * 1e6:.5f}")
