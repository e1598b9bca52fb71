OTA measures on a loop that never reaches 0 dB
* expect-fail phase_margin_deg

* gain cells: OUT is a known multiple of INN
.subckt gaincell out gain=1
Vdrive inn 0 dc 0 ac 1
Eamp out 0 inn 0 {gain}
.ends gaincell
XG1 OUT1 gaincell gain=1000
XG2 OUT2 gaincell gain=3162.2777
XG3 OUT3 gaincell gain=10000
XG4 OUT4 gaincell gain=316.22777

* integrate loop: gain 0.5, no crossing
EI1 AI 0 INNI 0 -0.5
RI1 AI BI 1k
CI1 BI 0 159.155n
EI2 CI 0 BI 0 1
RI2 CI SUMI 1k
CI2 SUMI 0 15.9155p
VINJI INNI SUMI dc 0 ac 1

* reset loop: 1000 with poles at 1 kHz and 1 MHz, 51.90 deg
ER1 AR 0 INNR 0 -1000
RR1 AR BR 1k
CR1 BR 0 159.155n
ER2 CR 0 BR 0 1
RR2 CR SUMR 1k
CR2 SUMR 0 159.155p
VINJR INNR SUMR dc 0 ac 1

.include ../../benches/ota.inc
.end
