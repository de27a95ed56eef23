from .plan import SELECT_BITS, reading_plan

ADDRESS_BITS = 5
SCAN_BITS = 1 + ADDRESS_BITS + SELECT_BITS
# the address of a normal-mode state, which decodes to no test or park line
NORMAL_ADDRESS = 0


def scan_vector(test_mode, address, selection):
    """The bits in shifting order: test mode, address[4] down to address[0], sel[149] down to sel[0]."""
    if test_mode not in (0, 1, False, True):
        raise ValueError("test mode must be 0 or 1")
    if isinstance(address, bool) or not isinstance(address, int) or not 0 <= address < 1 << ADDRESS_BITS:
        raise ValueError(f"address must be an integer from 0 to {(1 << ADDRESS_BITS) - 1}")
    if len(selection) != SELECT_BITS or any(bit not in (0, 1) for bit in selection):
        raise ValueError(f"selection must be {SELECT_BITS} bits of 0 or 1")
    bits = [int(test_mode)]
    bits += [(address >> bit) & 1 for bit in reversed(range(ADDRESS_BITS))]
    bits += [int(selection[bit]) for bit in reversed(range(SELECT_BITS))]
    return "".join(str(bit) for bit in bits)


def parse_vector(vector):
    """(test mode, address, selection) of a vector in shifting order."""
    if len(vector) != SCAN_BITS or set(vector) - {"0", "1"}:
        raise ValueError(f"scan vector must be {SCAN_BITS} characters of 0 or 1")
    address = int(vector[1:1 + ADDRESS_BITS], 2)
    selection = tuple(int(bit) for bit in reversed(vector[1 + ADDRESS_BITS:]))
    return int(vector[0]), address, selection


def normal_vector(selection):
    return scan_vector(0, NORMAL_ADDRESS, selection)


def reading_vector(address, selection):
    return scan_vector(1, address, selection)


def plan_vectors():
    """One vector a reading of the plan, in measuring order."""
    return [(reading.name, reading_vector(reading.address, reading.selection)) for reading in reading_plan()]
