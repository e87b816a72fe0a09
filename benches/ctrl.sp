* ctrl: static current from VDD and output levels, every input low, then every input high

.param high=0

* supply
vdd vdd 0 {vdd}

* every input at one rail
vin in 0 {vdd*high}

xdut vdd 0 in in in in in in in pdb rangeb t4b t3b t2b t1b t0b ctrl

* The current is averaged over the last 5 us of a transient from the
* operating point, since a failed operating point would turn silently into a
* transient. An output's distance from its rail is the worst of the seven.
.control
save i(vdd) pdb rangeb t4b t3b t2b t1b t0b
foreach state 0 1
  alterparam high=$state
  reset
  tran 10n 10u
  let idd = -i(vdd)
  let window = time ge 5u
  let span = integ(window)
  let sum = integ(idd * window)
  let end = length(time) - 1
  let idd_na = sum[end] / span[end] * 1e9
  let rail = vdd[end] * (1 - $state)
  let worst = 0
  foreach out pdb rangeb t4b t3b t2b t1b t0b
    let distance = abs(v($out)[end] - rail) * 1e3
    if distance > worst
      let worst = distance
    end
  end
  echo "idd_na = $&idd_na"
  echo "output_off_rail_mv = $&worst"
end
.endc

.end
