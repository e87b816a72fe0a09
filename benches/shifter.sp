* shifter: loop gain of a tail-pair and a correction-pair level shift, Tian's probe at the shunt gate

* The probe breaks a loop that the drawn gm_cell closes inside itself, so this
* bench always runs on the shifter schematic, never on the extracted core.

vdd vdd 0 {vdd}
vcm vcmsrc 0 1.25

* local bias as the transconductor makes it from I0
iref vdd ibd 2.93u
xmrd ibd ibd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmro vbp ibd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpd1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmpd2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmpn vbn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmnd1 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnd2 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* differential input through 1 kohm a side
vd d 0 0
ep srcp vcmsrc d 0 0.5
en srcn vcmsrc d 0 -0.5
rinp srcp inp 1k
rinn srcn inn 1k

* tail-pair shifter on INP, loaded by its squaring device
xtail vdd vdd 0 inp tsp vbp vbn tgo tgi 0 shifter wf=1.25 lf=14
vtian1 tgi tgo dc 0 ac 0
itian1 0 tgi dc 0 ac 0
xsqt sqd inn tsp 0 sky130_fd_pr__nfet_01v8 w=2.5 l=7 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsqd1 sqd sqd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsqd2 sqd sqd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* correction-pair shifter on INP, loaded by its squaring device
xcorr vdd vdd 0 inp csp vbp vbn cgo cgi 0 shifter wf=1.15 lf=7
vtian2 cgi cgo dc 0 ac 0
itian2 0 cgi dc 0 ac 0
xsqc cod inn csp 0 sky130_fd_pr__nfet_01v8 w=2.3 l=7 ad=0.667 as=0.667 pd=5.18 ps=5.18
xcod1 cod cod vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcod2 cod cod vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcod3 cod cod vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcod4 cod cod vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

.control
foreach vid -0.15 0 0.15
  alter vd dc = $vid

  alter vtian1 acmag=1
  ac dec 20 1k 1g
  write tail_{$vid}_v.raw v(tgi) i(vtian1)
  alter vtian1 acmag=0
  alter itian1 acmag=1
  ac dec 20 1k 1g
  write tail_{$vid}_i.raw v(tgi) i(vtian1)
  alter itian1 acmag=0

  alter vtian2 acmag=1
  ac dec 20 1k 1g
  write corr_{$vid}_v.raw v(cgi) i(vtian2)
  alter vtian2 acmag=0
  alter itian2 acmag=1
  ac dec 20 1k 1g
  write corr_{$vid}_i.raw v(cgi) i(vtian2)
  alter itian2 acmag=0
end
.endc
.end
