* oleslope two-stage Miller OTA
.subckt oleslope_ota VDD VSS INP INN OUT NBIAS

* input pair
XM1 D1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w={win} l={lin} as={0.29*win} ad={0.29*win} ps={2*(win+0.29)} pd={2*(win+0.29)}
XM2 D2 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w={win} l={lin} as={0.29*win} ad={0.29*win} ps={2*(win+0.29)} pd={2*(win+0.29)}

* mirror load
XM3 D1 D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w={wld} l={lld} as={0.29*wld} ad={0.29*wld} ps={2*(wld+0.29)} pd={2*(wld+0.29)}
XM4 D2 D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w={wld} l={lld} as={0.29*wld} ad={0.29*wld} ps={2*(wld+0.29)} pd={2*(wld+0.29)}

* tail sink
XM5 TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58

* second stage
XM6 OUT D2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w={wo} l={lo} as={0.29*wo} ad={0.29*wo} ps={2*(wo+0.29)} pd={2*(wo+0.29)}
XM7 OUT NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w={wsk} l=2 as={0.29*wsk} ad={0.29*wsk} ps={2*(wsk+0.29)} pd={2*(wsk+0.29)}

* compensation
XRZ D2 CZ VSS sky130_fd_pr__res_high_po w=1 l={rz_l}
XCC CZ OUT sky130_fd_pr__cap_mim_m3_1 w={wcc} l={wcc}
.ends oleslope_ota
