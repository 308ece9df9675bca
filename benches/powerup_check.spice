* azuref operating point against the power-up

.control
* Compare the operating point just solved with the end of the power-up,
* output currents and supply current alike, so that a false state or a
* latch resting between its levels fails a row instead of giving a figure.
let fromdc = vector(4)
let fromdc[0] = i(vmeas1)
let fromdc[1] = i(vmeas2)
let fromdc[2] = i(vmeas3)
let fromdc[3] = -i(vsup)
let powerup_diff_pct = 100*vecmax(abs(fromdc/const.powerup - 1))
let iout_na = i(vmeas1)*1e9
echo "iout_na = $&iout_na"
echo "powerup_diff_pct = $&powerup_diff_pct"
.endc
