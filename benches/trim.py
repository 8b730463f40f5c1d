import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from serstep import trim

TARGET_UA = 255.0

DECK = """Serstep full-scale trim session
.include {header}
.include {netlist}

* supply and reference
vdd vdd 0 {{vdd}}
iref vdd iref {iref_ua}u
rref vdd iref 100meg

* dac at full scale into the load, normal mode
xref vdd 0 iref trim0 trim1 trim2 trim3 trim4 en vbp vbc serstep_ref
xarray vdd 0 vbp vbc high high high high high high high high high high high high high high high high high high high iopa iona serstep_array
vmeasp iopa iop 0
vmeasn iona ion 0
xout vdd 0 iop ion tm outp outn iin serstep_out
viin iin 0 0.6

* static controls
vhigh high 0 {{vdd}}
ven ensrc 0 {{vdd}}
ren ensrc en 100
vtm tmsrc 0 0
rtm tmsrc tm 100
vtrim0 trim0src 0 0
rtrim0 trim0src trim0 100
vtrim1 trim1src 0 0
rtrim1 trim1src trim1 100
vtrim2 trim2src 0 0
rtrim2 trim2src trim2 100
vtrim3 trim3src 0 0
rtrim3 trim3src trim3 100
vtrim4 trim4src 0 0
rtrim4 trim4src trim4 100
.end
"""


if __name__ == "__main__":
    sys.exit(trim.main(DECK, TARGET_UA))
