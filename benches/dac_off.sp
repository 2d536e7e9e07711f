dac_off of vread_dac, every code at DC with the DAC disabled
* a gmin under the default lets the decoder's DC converge without source stepping
.options gmin=1e-15
vdd vdd_read 0 {vdd}
ven en 0 0
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0

xdut vdd_read 0 en code0 code1 code2 code3 code4 v_read vread_dac

.control
set numdgt=8
let supply = @vdd[dc]
let currents = vector(32)

foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  foreach bit 0 1 2 3 4
    let high = floor($code/2^$bit) - 2*floor($code/2^($bit + 1))
    let level = high*supply
    alter vcode$bit dc = $&level
  end
  op
  let currents[$code] = -i(vdd)
  let current = -i(vdd)
  echo "code $code"
  print v(v_read) current
end

let current_na = 1e9*vecmax(currents)
echo "current_na = $&current_na"
.endc
.end
