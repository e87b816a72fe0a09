* sassafras-biquad: tie of one switched bottom plate to the plate level

* The gate sits one replica Vgs above LEVEL, so the device sinks at most its
* share of the replica current when the plate is above LEVEL, and sources
* far more when the plate falls below it.
.subckt plate_tie PLATE LEVEL BIAS VSS
XMT PLATE BIAS LEVEL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 0.13 to 0.48 nA above the level, little enough to leave THD alone
.ends plate_tie
