"""The tgate leaf cell as an xschem schematic and symbol. Generator: it writes cells/tgate.sch and
cells/tgate.sym (or into $CELLS_OUT); edit this file, not them."""
import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from qsch import Cell  # noqa: E402
OUT = os.environ.get("CELLS_OUT", os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
c = Cell("tgate", [("vdd", "io"), ("vss", "io"), ("a", "io"), ("b", "io"), ("en", "i")], cols=4)
c.nmos("M1", "enb", "en", "vss", "0.3u", "0.13u", "inverter: drives only the PMOS gate (about 3 fF)")
c.pmos("M2", "enb", "en", "vdd", "0.6u", "0.13u", "inverter pull-up, twice the NMOS width for mobility")
c.nmos("M3", "a", "en", "b", "2u", "0.3u", "NMOS switch: L 0.3u sits below the kit's short-channel Vt rise; 14 kohm at 0.6 V, ss_cold")
c.pmos("M4", "a", "enb", "b", "2u", "0.3u", "PMOS switch: carries the upper half of the range (0.7 V and up)")
c.write(OUT, """tgate: transmission gate with its own inverter, on while en is high (alongcal implementation contract, Leaf cells).
Sized for a few hundred fF at mid-rail at ss_cold (1.08 V, -40 C): about 14 kohm at 0.6 V there, 2.3 kohm at tt.""")
