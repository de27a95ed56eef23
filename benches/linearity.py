import os

from static_deck import code_order, simulate, state
from tester import default_selection, endpoint_inl, inl_drift, reading_plan, trim, worst_inl

# the tester trims every die at 27 C and 1.2 V, whatever the corner's supply and temperature
TRIM_VOLTS = 1.2
TRIM_TEMP = 27
HOT = 105
COLD = -40

vdd = float(os.environ["SIGNOFF_VDD"])
folder = os.environ.get("SIGNOFF_DIR", ".")

plan = reading_plan()
readings = [state(TRIM_VOLTS, selection=reading.selection, address=reading.address) for reading in plan]
measured = simulate({"readings": (readings, TRIM_VOLTS, (TRIM_TEMP,), "bectrim trim readings")})["readings"]
result = trim({reading.name: current[1] for reading, current in zip(plan, measured[TRIM_TEMP])})

codes = code_order()
trimmed = [state(vdd, code, result.selection) for code in codes]
# Each code is solved hot first, where a driver flip converges in fewer iterations, and then
# carried to 27 C or -40 C; both decks draw the hot curve, which must agree.
decks = {"warm": (trimmed, vdd, (HOT, TRIM_TEMP), "bectrim transfer curves, trimmed, 105 C and 27 C"),
         "cold": (trimmed, vdd, (HOT, COLD), "bectrim transfer curves, trimmed, 105 C and -40 C")}
# the untrimmed curve is for the datasheet and costs a third of the run, so only tt draws it
if os.environ.get("SIGNOFF_CORNER") == "tt":
    decks["before"] = ([state(vdd, code, default_selection()) for code in codes], vdd, (HOT, TRIM_TEMP),
                       "bectrim transfer curves, reset selection, 105 C and 27 C")


def curve_of(currents):
    curve = [0.0] * 256
    for code, current in zip(codes, currents):
        curve[code] = current[0]
    return curve


solved = simulate(decks)
curves = {f"after_{HOT}": curve_of(solved["warm"][HOT]), f"after_{TRIM_TEMP}": curve_of(solved["warm"][TRIM_TEMP]),
          f"after_{COLD}": curve_of(solved["cold"][COLD])}
if "before" in solved:
    curves["before"] = curve_of(solved["before"][TRIM_TEMP])
again = curve_of(solved["cold"][HOT])
if max(abs(a - b) for a, b in zip(again, curves[f"after_{HOT}"])) > 1e-10:
    raise SystemExit("the two 105 C curves differ by more than 0.1 nA: the sweep found two operating points")

temps = (COLD, TRIM_TEMP, HOT)
after = {temp: worst_inl(curves[f"after_{temp}"])[0] for temp in temps}
drift = max(inl_drift(curves[f"after_{temp}"], curves[f"after_{TRIM_TEMP}"])[0] for temp in (COLD, HOT))

if "before" in curves:
    print(f"inl_before_lsb = {worst_inl(curves['before'])[0]:.5f}")
print(f"inl_after_m40c_lsb = {after[COLD]:.5f}")
print(f"inl_after_27c_lsb = {after[TRIM_TEMP]:.5f}")
print(f"inl_after_105c_lsb = {after[HOT]:.5f}")
print(f"inl_after_lsb = {max(after.values()):.5f}")
print(f"inl_drift_lsb = {drift:.5f}")

# binary cells trimmed high or low show as the same rise over every 16 codes
inl = endpoint_inl(curves[f"after_{TRIM_TEMP}"])
rise = sum(inl[16 * group + 15] - inl[16 * group] for group in range(16)) / 16
print(f"binary_sawtooth_lsb = {abs(rise):.5f}")
print(f"trim_mean_unit_ua = {result.mean_unit_a * 1e6:.5f}")
print(f"trim_worst_cell_lsb = {abs(result.worst.error_lsb):.5f}")

with open(os.path.join(folder, "curves.csv"), "w") as table:
    names = [name for name in ("before", f"after_{COLD}", f"after_{TRIM_TEMP}", f"after_{HOT}") if name in curves]
    table.write("code," + ",".join(names) + "\n")
    for code in range(256):
        table.write(f"{code}," + ",".join(f"{curves[name][code]:.9e}" for name in names) + "\n")
with open(os.path.join(folder, "selection.txt"), "w") as selection:
    selection.write("".join(str(bit) for bit in reversed(result.selection)) + "\n")
