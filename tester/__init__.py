from .linearity import ReadError, endpoint_inl, inl_drift, read_error, worst_inl
from .plan import (ALL_CELLS, CELL, CELLS, PLAN_NAMES, SELECT_BITS, Cell, Reading, default_selection,
                   parse_selection, reading_plan, selection_string)
from .trim import CellTrim, Trim, best_subset, mean_unit, trim, unit_readings
from .values import check_curve, check_readings, load_curve, load_readings
from .reach import Reach, trim_reach
from .scan import SCAN_BITS, normal_vector, parse_vector, plan_vectors, reading_vector, scan_vector
