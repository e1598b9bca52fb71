# Rules met while drawing the core

The first GDS of the bias came back with its res_high_po segments extracted as res_generic_po, and LVS failed. The drawing script had run Magic's full DRC before `gds write`, and once the drc(full) style is loaded, every later GDS output of that session leaves out the RPM implant (86/20). `cif ostyle gdsii` does not restore it. The script now writes the GDS without running Magic's DRC, and signoff's drc check runs Magic's full rules in a session of its own.

Three rules of the PDK set the OTA's spacing:
- A p-diffusion must lie within 15 um of an n-tap (LU.3). XM6's 16 um fingers with a tap on one side only failed it, so XM6 has a tap strip on each side.
- Metal3 of another net must keep 1.34 um from a MIM capacitor (capm.11) and 1.2 um from its bottom plate (capm.2b), also across a cell edge. The CZ via stack failed at 0.5 um and now sits right of the resistor, and the capacitor keeps 1.2 um from the OTA's left edge.
- A precision resistor must keep 0.525 um from an n-tap. 0.6 um drawn still failed, and 0.8 um passes.

Each failing case was seen in the drc check of `signoff run` on a scratch configuration of the half, and passes in `signoff run signoff/oleslope_core.toml`.
