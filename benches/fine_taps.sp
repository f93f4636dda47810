coarse line taps under the fine bench's mismatch sample, one rising edge
.include circuits/coarse_line.spice
.include circuits/tap_mux.spice

* SUPPLIES
vdd vdd 0 {vdd}

* COARSE LINE
* One rising edge runs down the line.
vref ref_src 0 pulse(0 {vdd} 0.3n 100p 100p 40n 80n)
rref ref_src ref_in 200
xrx ref_in line_in vdd 0 rx
xline line_in tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63 vdd 0 coarse_line

* TAP LOAD
* A tap sees only the tap mux's input inverter. The rest of the mux sits behind those inverters and
* is left out, since its select logic would triple the run time.
xtapinv0 tap0 tapb0 vdd 0 tap_mux_inv
xtapinv1 tap1 tapb1 vdd 0 tap_mux_inv
xtapinv2 tap2 tapb2 vdd 0 tap_mux_inv
xtapinv3 tap3 tapb3 vdd 0 tap_mux_inv
xtapinv4 tap4 tapb4 vdd 0 tap_mux_inv
xtapinv5 tap5 tapb5 vdd 0 tap_mux_inv
xtapinv6 tap6 tapb6 vdd 0 tap_mux_inv
xtapinv7 tap7 tapb7 vdd 0 tap_mux_inv
xtapinv8 tap8 tapb8 vdd 0 tap_mux_inv
xtapinv9 tap9 tapb9 vdd 0 tap_mux_inv
xtapinv10 tap10 tapb10 vdd 0 tap_mux_inv
xtapinv11 tap11 tapb11 vdd 0 tap_mux_inv
xtapinv12 tap12 tapb12 vdd 0 tap_mux_inv
xtapinv13 tap13 tapb13 vdd 0 tap_mux_inv
xtapinv14 tap14 tapb14 vdd 0 tap_mux_inv
xtapinv15 tap15 tapb15 vdd 0 tap_mux_inv
xtapinv16 tap16 tapb16 vdd 0 tap_mux_inv
xtapinv17 tap17 tapb17 vdd 0 tap_mux_inv
xtapinv18 tap18 tapb18 vdd 0 tap_mux_inv
xtapinv19 tap19 tapb19 vdd 0 tap_mux_inv
xtapinv20 tap20 tapb20 vdd 0 tap_mux_inv
xtapinv21 tap21 tapb21 vdd 0 tap_mux_inv
xtapinv22 tap22 tapb22 vdd 0 tap_mux_inv
xtapinv23 tap23 tapb23 vdd 0 tap_mux_inv
xtapinv24 tap24 tapb24 vdd 0 tap_mux_inv
xtapinv25 tap25 tapb25 vdd 0 tap_mux_inv
xtapinv26 tap26 tapb26 vdd 0 tap_mux_inv
xtapinv27 tap27 tapb27 vdd 0 tap_mux_inv
xtapinv28 tap28 tapb28 vdd 0 tap_mux_inv
xtapinv29 tap29 tapb29 vdd 0 tap_mux_inv
xtapinv30 tap30 tapb30 vdd 0 tap_mux_inv
xtapinv31 tap31 tapb31 vdd 0 tap_mux_inv
xtapinv32 tap32 tapb32 vdd 0 tap_mux_inv
xtapinv33 tap33 tapb33 vdd 0 tap_mux_inv
xtapinv34 tap34 tapb34 vdd 0 tap_mux_inv
xtapinv35 tap35 tapb35 vdd 0 tap_mux_inv
xtapinv36 tap36 tapb36 vdd 0 tap_mux_inv
xtapinv37 tap37 tapb37 vdd 0 tap_mux_inv
xtapinv38 tap38 tapb38 vdd 0 tap_mux_inv
xtapinv39 tap39 tapb39 vdd 0 tap_mux_inv
xtapinv40 tap40 tapb40 vdd 0 tap_mux_inv
xtapinv41 tap41 tapb41 vdd 0 tap_mux_inv
xtapinv42 tap42 tapb42 vdd 0 tap_mux_inv
xtapinv43 tap43 tapb43 vdd 0 tap_mux_inv
xtapinv44 tap44 tapb44 vdd 0 tap_mux_inv
xtapinv45 tap45 tapb45 vdd 0 tap_mux_inv
xtapinv46 tap46 tapb46 vdd 0 tap_mux_inv
xtapinv47 tap47 tapb47 vdd 0 tap_mux_inv
xtapinv48 tap48 tapb48 vdd 0 tap_mux_inv
xtapinv49 tap49 tapb49 vdd 0 tap_mux_inv
xtapinv50 tap50 tapb50 vdd 0 tap_mux_inv
xtapinv51 tap51 tapb51 vdd 0 tap_mux_inv
xtapinv52 tap52 tapb52 vdd 0 tap_mux_inv
xtapinv53 tap53 tapb53 vdd 0 tap_mux_inv
xtapinv54 tap54 tapb54 vdd 0 tap_mux_inv
xtapinv55 tap55 tapb55 vdd 0 tap_mux_inv
xtapinv56 tap56 tapb56 vdd 0 tap_mux_inv
xtapinv57 tap57 tapb57 vdd 0 tap_mux_inv
xtapinv58 tap58 tapb58 vdd 0 tap_mux_inv
xtapinv59 tap59 tapb59 vdd 0 tap_mux_inv
xtapinv60 tap60 tapb60 vdd 0 tap_mux_inv
xtapinv61 tap61 tapb61 vdd 0 tap_mux_inv
xtapinv62 tap62 tapb62 vdd 0 tap_mux_inv
xtapinv63 tap63 tapb63 vdd 0 tap_mux_inv

.options method=trap klu reltol=2e-3

.control
save v(vdd) v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8) v(tap9) v(tap10) v(tap11) v(tap12) v(tap13) v(tap14) v(tap15) v(tap16) v(tap17) v(tap18) v(tap19) v(tap20) v(tap21) v(tap22) v(tap23) v(tap24) v(tap25) v(tap26) v(tap27) v(tap28) v(tap29) v(tap30) v(tap31) v(tap32) v(tap33) v(tap34) v(tap35) v(tap36) v(tap37) v(tap38) v(tap39) v(tap40) v(tap41) v(tap42) v(tap43) v(tap44) v(tap45) v(tap46) v(tap47) v(tap48) v(tap49) v(tap50) v(tap51) v(tap52) v(tap53) v(tap54) v(tap55) v(tap56) v(tap57) v(tap58) v(tap59) v(tap60) v(tap61) v(tap62) v(tap63)
* The edge reaches tap 63 by about 8.5 ns at ss and 8 ns at ss and -40 C.
tran 6p 12n 0 10p

* COARSE TAPS
let half = v(vdd)[0]/2
let tap_ps = vector(64)
let k = 0
while k < 64
  let tap = -1
  meas tran tap when v(tap$&k)=$&half rise=1
  if tap <= 0
    echo "error: coarse tap $&k not measured"
    quit 1
  end
  let tap_ps[k] = tap*1e12
  let k = k + 1
end

* FIGURES
let coarse_steps = tap_ps[1,63] - tap_ps[0,62]
let coarse_max = vecmax(coarse_steps)
echo "coarse_step_max_ps = $&coarse_max"
let k = 0
while k < 64
  let value = tap_ps[k]
  echo "coarse_tap_$&k = $&value"
  let k = k + 1
end
.endc
.end
