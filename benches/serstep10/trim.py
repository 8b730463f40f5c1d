import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))

from serstep import trim

if __name__ == "__main__":
    sys.exit(trim.main(trim.circuit("10 bits", "serstep10_ref", "serstep10_array", 36), 255.75))
