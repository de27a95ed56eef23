from tester.plan import CELLS, unit_name


def spare_readings(test, normal):
    """Each spare's test-mode reading and normal-mode contribution by unit name ("U7:3"), each the change that
    toggling the spare makes. test holds the IOUT_TEST currents of every cell in order, at the reset selection and
    then with each of its spares toggled; normal holds the IOUTP currents at code 255, at the reset selection and
    then with each spare toggled in the same order."""
    spares = sum(cell.spares for cell in CELLS)
    if len(test) != spares + len(CELLS) or len(normal) != spares + 1:
        raise ValueError(f"expected {spares + len(CELLS)} test-mode and {spares + 1} normal-mode currents, got "
                         f"{len(test)} and {len(normal)}")
    full = normal[0]
    readings, contributions = {}, {}
    index = 0
    toggled = 1
    for cell in CELLS:
        cell_base = test[index]
        for unit in range(cell.spares):
            index += 1
            readings[unit_name(cell, unit)] = test[index] - cell_base
            contributions[unit_name(cell, unit)] = normal[toggled] - full
            toggled += 1
        index += 1
    return readings, contributions
