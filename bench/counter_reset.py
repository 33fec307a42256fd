import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from counter_tb import simulate

SOURCES = ["rtl/lockin_counter.sv", "tests/counter/counter_reset.sv"]

if __name__ == "__main__":
    sys.exit(0 if simulate("counter_reset", SOURCES, ("unknown_bits", "reset_checks")) else 1)
