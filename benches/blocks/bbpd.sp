bbpd block bench
.param lead=0 period=1.25n

* SOURCES
* d rises lead ahead of every other clk edge and falls well before the next one, so each
* decision under test starts from out low.
vdd vdd 0 {vdd}
vclk clksrc 0 pulse(0 {vdd} 300p 100p 100p {period/2-100p} {period})
rclk clksrc clkpin 200
vd dsrc 0 pulse(0 {vdd} {300p-lead} 100p 100p {period-300p} {2*period})
rd dsrc dpin 200

* ROUTES
* refd and fbk run 20 um each from their receivers, and the decision runs 10 um to the capture
* block beside the dividers, as in the floorplan around the receiver in block deck spine. All
* are met2, 0.14 um wide with neighbours 0.28 um away, 250 aF/um (sky130A.tech extraction
* rules).
.param cpin={cwire*20*0.25e-15}
.param cdecision={cwire*10*0.25e-15}

* APERTURE
* clk also drives the divider buffer, as refd does in the loop.
xrxclk clkpin clk vdd 0 rx
xrxd dpin d vdd 0 rx
xdut clk d out vdd 0 bbpd
xbufclk clk clkbuf vdd 0 rx
cclk clk 0 {cpin}
cd d 0 {cpin}
cout out 0 {cdecision}
xcapture out 0 0 0 0 capout capload vdd 0 capture

* DECISION TIME
* d toggles at half rate and leads clk by 150 ps, so out changes on every clk edge.
vd2 d2src 0 pulse(0 {vdd} 150p 100p 100p {period-100p} {2*period})
rd2 d2src d2pin 200
xrxclk2 clkpin clk2 vdd 0 rx
xrxd2 d2pin d2 vdd 0 rx
xdut2 clk2 d2 out2 vdd 0 bbpd
xbufclk2 clk2 clkbuf2 vdd 0 rx
cclk2 clk2 0 {cpin}
cd2 d2 0 {cpin}
cout2 out2 0 {cdecision}
xcapture2 out2 0 0 0 0 capout2 capload2 vdd 0 capture

* INPUT CAPACITANCE
vcapclk capclk 0 pulse(0 {vdd} 300p 100p 100p {period/2-100p} {period})
vcapd capd 0 pulse(0 {vdd} 500p 100p 100p {period/2-100p} {period})
xcap capclk capd capout vdd 0 bbpd

.options method=trap
.tran 1p 3.8n 0 5p

.control
* bounded bisection on lead, 9 steps over +-64 ps
let low = -64p
let high = 64p
let count = 0
while count < 9
  let middle = (low + high)/2
  alterparam lead = $&middle
  reset
  run
  meas tran decision find v(out) at=3.7n
  if decision > v(vdd)[0]/2
    let high = middle
  else
    let low = middle
  end
  unlet decision
  let count = count + 1
end

* last run just on the late side: flip point and slowest decision
alterparam lead = $&high
reset
run
meas tran tclk when v(clk)={vdd/2} rise=3
meas tran td when v(d)={vdd/2} rise=2
meas tran tslow when v(out)={vdd/2} rise=last
let bbpd_offset_ps = (td - tclk)*1e12
let bbpd_slow_clk_to_out_ps = (tslow - tclk)*1e12

meas tran tclk2r when v(clk2)={vdd/2} rise=3
meas tran tout2r when v(out2)={vdd/2} rise=last
meas tran tclk2f when v(clk2)={vdd/2} rise=2
meas tran tout2f when v(out2)={vdd/2} fall=last
meas tran out20 when v(out2)={0.2*vdd} rise=last
meas tran out80 when v(out2)={0.8*vdd} rise=last
meas tran chargeclk integ i(vcapclk) from=250p to=480p
meas tran charged integ i(vcapd) from=500p to=900p
let rise = (tout2r - tclk2r)*1e12
let fall = (tout2f - tclk2f)*1e12
let bbpd_clk_to_out_ps = rise
if fall > rise
  let bbpd_clk_to_out_ps = fall
end
let bbpd_out_edge_ps = (out80 - out20)*1e12
let bbpd_clk_cap_ff = -chargeclk/v(vdd)[0]*1e15
let bbpd_d_cap_ff = -charged/v(vdd)[0]*1e15
echo "bbpd_offset_ps = $&bbpd_offset_ps"
echo "bbpd_clk_to_out_ps = $&bbpd_clk_to_out_ps"
echo "bbpd_slow_clk_to_out_ps = $&bbpd_slow_clk_to_out_ps"
echo "bbpd_out_edge_ps = $&bbpd_out_edge_ps"
echo "bbpd_clk_cap_ff = $&bbpd_clk_cap_ff"
echo "bbpd_d_cap_ff = $&bbpd_d_cap_ff"
.endc
.end
