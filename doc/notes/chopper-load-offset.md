# Output chopper and the load's offset

The first output chopper sat between the pair's drains and the mirror load, and swapped D1 and D2 between the load's diode drain and its output drain. XM3 then stayed the diode and XM4 the output in both states, so a mismatch between them reached STAGE1 with the same sign in both states and was not chopped. Only the pair's own offset changed sign. The switches also carried the pair's current into the load.

The load's drains are now fixed, XM3 on D1 and XM4 on D2, and the chopper picks which drain drives the load's gate line (DIODE) and which drives STAGE1. XM3 is the diode at CHOP = 0 and XM4 at CHOP = 1, so the load's offset changes sign with the pair's, and no switch carries DC current. With nominal devices the input offset is the same in both states (0.0032 mV at tt, -0.158 mV at ss_cold, +0.236 mV at ff_hot, `signoff sim sweeps/mismatch.toml ota_offset --corner tt,ss_cold,ff_hot --samples 0 --at chop=0,1`). That offset is set by the second stage's current balance, which the chopper does not modulate.
