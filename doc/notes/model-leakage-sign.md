# Sign of the model's leakage into INN

The model's switch deck held INN at 1.0 V and took the leakage as the negative of the holding source's current, which is the current leaving INN. The model adds the figure as current into INN, so at ff_hot it pushed +8.59 pA into a node that the open S_rst1 actually discharges at -8.57 pA (a floating 1 pF INN with M at VCM). At mid-scale that is about 0.04 LSB, and the logic bench predicted its codes from the same figure, so it could not see the error.

The leakage is now measured once, in benches/leakage.inc, and both the leakage bench and the model's switch deck include it. Every group of devices on INN has its own INN node held at 1.0 V by its own source, and the measure reads each source's current as the current into INN. The groups are the open S_rst1 with M at VCM, the core with CHOP driven (its input pair's gates today, its input chopper's switches once they are drawn) and the comparator's INN input. The model takes one figure for each chopper state. A test case with 100 GOhm from INN to VSS must read -10 pA.

With today's core `signoff sim signoff/oleslope.toml leakage --corner ff_hot --samples 0 --at chop=0,1` reads -8.59 pA in both chopper states, all of it from S_rst1. The core and the comparator add nothing, because their INN pins are gates.
