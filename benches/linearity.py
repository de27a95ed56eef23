import os

from static_deck import code_order, deck, simulate, state
from tester import default_selection, endpoint_inl, inl_drift, reading_plan, trim, worst_inl

# the tester trims every die at 27 C and 1.2 V, whatever the corner's supply and temperature
TRIM_VOLTS = 1.2
TRIM_TEMP = 27
TEMPS = (-40, 27, 105)

vdd = float(os.environ["SIGNOFF_VDD"])

plan = reading_plan()
readings = [state(TRIM_VOLTS, selection=reading.selection, address=reading.address) for reading in plan]
measured = simulate({"readings": (deck(readings, TRIM_VOLTS, TRIM_TEMP, "bectrim trim readings"), len(plan))})
result = trim({reading.name: current[1] for reading, current in zip(plan, measured["readings"])})

codes = code_order()
decks = {}
# the untrimmed curve is for the datasheet and costs a quarter of the run, so only tt draws it
if os.environ.get("SIGNOFF_CORNER") == "tt":
    decks["before"] = (deck([state(vdd, code, default_selection()) for code in codes], vdd, TRIM_TEMP,
                            "bectrim transfer curve, reset selection"), len(codes))
for temp in TEMPS:
    decks[f"after_{temp}"] = (deck([state(vdd, code, result.selection) for code in codes], vdd, temp,
                                   f"bectrim transfer curve, trimmed, {temp} C"), len(codes))
curves = {}
for name, currents in simulate(decks).items():
    curve = [0.0] * 256
    for code, current in zip(codes, currents):
        curve[code] = current[0]
    curves[name] = curve

after = {temp: worst_inl(curves[f"after_{temp}"]) for temp in TEMPS}
drift = max(inl_drift(curves[f"after_{temp}"], curves[f"after_{TRIM_TEMP}"])[0] for temp in TEMPS if temp != TRIM_TEMP)

if "before" in curves:
    print(f"inl_before_lsb = {worst_inl(curves['before'])[0]:.5f}")
for temp in TEMPS:
    print(f"inl_after_{'m' if temp < 0 else ''}{abs(temp)}c_lsb = {after[temp][0]:.5f}")
print(f"inl_after_lsb = {max(value for value, _ in after.values()):.5f}")
print(f"inl_drift_lsb = {drift:.5f}")

# binary cells trimmed high or low show as the same rise over every 16 codes
inl = endpoint_inl(curves[f"after_{TRIM_TEMP}"])
rise = sum(inl[16 * group + 15] - inl[16 * group] for group in range(16)) / 16
print(f"binary_sawtooth_lsb = {abs(rise):.5f}")
print(f"trim_mean_unit_ua = {result.mean_unit_a * 1e6:.5f}")
print(f"trim_worst_cell_lsb = {abs(result.worst.error_lsb):.5f}")
with open(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "curves.csv"), "w") as table:
    table.write("code," + ",".join(curves) + "\n")
    for code in range(256):
        table.write(f"{code}," + ",".join(f"{curves[name][code]:.9e}" for name in curves) + "\n")
with open(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "selection.txt"), "w") as selection:
    selection.write("".join(str(bit) for bit in reversed(result.selection)) + "\n")
