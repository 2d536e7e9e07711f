dac of vread_dac, every code at DC with the DAC enabled
* a gmin under the default lets the decoder's DC converge without source stepping
.options gmin=1e-15
vdd vdd_read 0 {vdd}
ven en 0 {vdd}
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0

xdut vdd_read 0 en code0 code1 code2 code3 code4 v_read vread_dac

* 100 nA into v_read for the output resistance, about 1.5 mV at 15 kOhm
iprobe 0 v_read dc 0

.control
set numdgt=8
let supply = @vdd[dc]
let levels = vector(32)
let resistances = vector(32)
let currents = vector(32)

foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  foreach bit 0 1 2 3 4
    let high = floor($code/2^$bit) - 2*floor($code/2^($bit + 1))
    let level = high*supply
    alter vcode$bit dc = $&level
  end

  * one sweep of the probe gives the level, the supply current and the resistance, since
  * its second point starts from the first where a new operating point starts from nothing
  dc iprobe 0 100n 100n
  let levels[$code] = v(v_read)[0]
  let currents[$code] = -i(vdd)[0]
  let resistances[$code] = (v(v_read)[1] - v(v_read)[0])/100n
  let level = v(v_read)[0]
  let current = -i(vdd)[0]
  echo "code $code"
  echo "v(v_read) = $&level"
  echo "current = $&current"
end

let monotonic = 1
let largest = 0
foreach code 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let step = levels[$code] - levels[$code - 1]
  if step le 0
    let monotonic = 0
  end
  if step gt largest
    let largest = step
  end
end

let lowest_code_v = levels[0]
let highest_code_v = levels[31]
let largest_step_mv = 1e3*largest
let output_resistance_kohm = 1e-3*vecmax(resistances)
let enabled_current_ua = 1e6*vecmax(currents)
echo "monotonic = $&monotonic"
echo "lowest_code_v = $&lowest_code_v"
echo "highest_code_v = $&highest_code_v"
echo "largest_step_mv = $&largest_step_mv"
echo "output_resistance_kohm = $&output_resistance_kohm"
echo "enabled_current_ua = $&enabled_current_ua"
.endc
.end
