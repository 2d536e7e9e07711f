dac_wake of vread_dac, from the enable to v_read settled, read_column as its load
* a gmin under the default lets the decoder's DC converge without source stepping
.options gmin=1e-15
vdd vdd_read 0 {vdd}
vnominal nominal 0 {v_read_bias}
vbody body 0 {vbody}
ven en 0 dc 0 pulse(0 {vdd} 10n 100p 100p 10u 20u)
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0

xdac vdd_read 0 en code0 code1 code2 code3 code4 v_read vread_dac

* every enable deasserted, so the column loads v_read with its gates only
vrb0 v_readb0 0 {vdd}
vrb1 v_readb1 0 {vdd}
vrb2 v_readb2 0 {vdd}
vrb3 v_readb3 0 {vdd}
vrb4 v_readb4 0 {vdd}
vrb5 v_readb5 0 {vdd}
vrb6 v_readb6 0 {vdd}
vrb7 v_readb7 0 {vdd}
vrep rep_readb 0 {vdd}

vbl termination 0 {vbl}
rbl termination bl {rbl}
cbl bl 0 {cbl}

xdut vdd_read 0 v_read
+ v_readb0 v_readb1 v_readb2 v_readb3 v_readb4 v_readb5 v_readb6 v_readb7
+ mem_a0 mem_a1 mem_a2 mem_a3 mem_a4 mem_a5 mem_a6 mem_a7
+ mem_b0 mem_b1 mem_b2 mem_b3 mem_b4 mem_b5 mem_b6 mem_b7
+ bl body rep_readb strobe read_column

rlev0 mem_a0 mem_b0 5k
rlev1 mem_a1 mem_b1 6k
rlev2 mem_a2 mem_b2 7k
rlev3 mem_a3 mem_b3 8k
rlev4 mem_a4 mem_b4 9k
rlev5 mem_a5 mem_b5 10k
rlev6 mem_a6 mem_b6 11k
rlev7 mem_a7 mem_b7 12k

.control
set numdgt=8
let supply = @vdd[dc]
set supply = "$&supply"
let nominal = @vnominal[dc]
set nominal = "$&nominal"

* the code whose settled output lies nearest the nominal V_READ
alter ven dc = $supply
set nearest = 0
set distance = $supply
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  foreach bit 0 1 2 3 4
    let level = $supply*(floor($code/2^$bit) - 2*floor($code/2^($bit + 1)))
    alter vcode$bit dc = $&level
  end
  op
  let away = abs(v(v_read) - $nominal)
  if away lt $distance
    set distance = "$&away"
    set nearest = $code
  end
end
alter ven dc = 0
echo "nominal_code = $nearest"

* values that outlive a plot are kept in variables, since each analysis starts a new plot
set slowest = 0
foreach code 0 $nearest 31
  foreach bit 0 1 2 3 4
    let level = $supply*(floor($code/2^$bit) - 2*floor($code/2^($bit + 1)))
    alter vcode$bit dc = $&level
  end

  * settled output at this code, then the wake from the enable at 10 ns
  alter ven dc = $supply
  op
  let final = v(v_read)
  set final = "$&final"
  alter ven dc = 0
  tran 1n 1.2u 0 2n
  let miss = abs(v(v_read) - $final)
  let band = 1m
  if miss[length(miss) - 1] ge band
    let band = -1
  end
  meas tran settled when miss=band cross=last from=10n
  let wake = (settled - 10n)*1e9
  echo "code $code wakes in $&wake ns to $final V"
  if wake gt $slowest
    set slowest = "$&wake"
  end
end
echo "wake_ns = $slowest"
.endc
.end
