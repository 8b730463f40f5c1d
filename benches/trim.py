import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from serstep import trim

if __name__ == "__main__":
    sys.exit(trim.main(trim.circuit("8 bits", "serstep_ref", "serstep_array", 19), 255.0))
