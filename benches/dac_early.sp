dac_early of vread_dac and read_column, row 0 read before the DAC has woken and after
* a gmin under the default lets the decoder's DC converge without source stepping
.options gmin=1e-15
vdd vdd_read 0 {vdd}
vdac vdd_dac 0 {vdd}
vnominal nominal 0 {v_read_bias}
vbody body 0 {vbody}
ven en 0 dc 0 pulse(0 {vdd} 10n 100p 100p 10u 20u)
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0

xdac vdd_dac 0 en code0 code1 code2 code3 code4 v_read vread_dac

* row 0 and the replica asserted 2 ns after the enable, far inside the wake time
vrb0 v_readb0 0 dc {vdd} pulse({vdd} 0 12n 100p 100p 10u 20u)
vrb1 v_readb1 0 {vdd}
vrb2 v_readb2 0 {vdd}
vrb3 v_readb3 0 {vdd}
vrb4 v_readb4 0 {vdd}
vrb5 v_readb5 0 {vdd}
vrb6 v_readb6 0 {vdd}
vrb7 v_readb7 0 {vdd}
vrep rep_readb 0 dc {vdd} pulse({vdd} 0 12n 100p 100p 10u 20u)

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
let nominal = @vnominal[dc]

* the code nearest the nominal V_READ
let nearest = 0
let distance = supply
alter ven dc = $&supply
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  foreach bit 0 1 2 3 4
    let high = floor($code/2^$bit) - 2*floor($code/2^($bit + 1))
    let level = high*supply
    alter vcode$bit dc = $&level
  end
  op
  let away = abs(v(v_read) - nominal)
  if away lt distance
    let distance = away
    let nearest = $code
  end
end
foreach bit 0 1 2 3 4
  let high = floor(nearest/2^$bit) - 2*floor(nearest/2^($bit + 1))
  let level = high*supply
  alter vcode$bit dc = $&level
end
alter ven dc = 0
echo "nominal_code = $&nearest"

* each level read twice: on the strobe of a read asserted 2 ns after the enable, and
* settled with the DAC awake
* the printed names end in variables, since braces would be taken for deck parameters
set kohm_ua = k_ua
set kohm_v = k_v
foreach level 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
  alter rlev0 = $level*1000
  tran 100p 45n 0 100p
  let midway = supply/2
  meas tran t_strobe when v(strobe)=midway rise=1
  meas tran early find i(vbl) at=t_strobe
  meas tran v_read_early find v(v_read) at=t_strobe
  let early_ua = -1e6*early
  echo "early_$level$kohm_ua = $&early_ua"
  echo "v_read_early_$level$kohm_v = $&v_read_early"

  alter ven dc = $&supply
  alter vrb0 dc = 0
  op
  let settled_ua = -1e6*i(vbl)
  echo "settled_$level$kohm_ua = $&settled_ua"
  alter ven dc = 0
  alter vrb0 dc = $&supply
end
.endc
.end
