* plate_bias: LEVEL running and under PD, with and without the ties' current

.param pd_high=0 tie=0

* supply, PD and its complement
vdd vdd 0 {vdd}
vpd pd 0 {vdd*pd_high}
vpdb pdb 0 {vdd*(1-pd_high)}

* The 24 plate ties of the two banks, with every plate above LEVEL, each
* carry at most about 0.5 nA into LEVEL.
itie 0 level {tie}

xdut vdd 0 pd pdb level bias plate_bias

* Each figure is taken at the end of a transient from the operating point,
* since a failed operating point would turn silently into a transient.
.control
save i(vdd) level bias
foreach state 0 1
  foreach load 0 12n
    alterparam pd_high=$state
    alterparam tie=$load
    reset
    tran 100n 50u
    let end = length(time) - 1
    let level_mv = v(level)[end] * 1e3
    let bias_mv = v(bias)[end] * 1e3
    let idd_na = -i(vdd)[end] * 1e9
    echo "level_mv = $&level_mv"
    echo "bias_mv = $&bias_mv"
    echo "idd_na = $&idd_na"
  end
end
.endc

.end
