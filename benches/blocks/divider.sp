divider and capture block bench
.param period=1.25n

* SOURCES
* d alternates every eight cycles, a quarter cycle away from the clk edges, so every update
* captures a new decision while the detector also changes between updates.
vdd vdd 0 {vdd}
vref refsrc 0 pulse(0 {vdd} 300p 100p 100p {period/2-100p} {period})
rref refsrc refpin 200
vd dsrc 0 pulse(0 {vdd} {300p+period/4} 100p 100p {8*period-100p} {16*period})
rd dsrc dpin 200

* ROUTES
* Lengths come from the floorplan around the receiver in block deck spine. Routes are met2,
* 0.14 um wide with neighbours 0.28 um away, 250 aF/um (sky130A.tech extraction rules). p3 is
* clk_ctl and also carries the root clkbuf_4 input of the controller's clock tree (2.4 fF, tt
* Liberty), and ref_late runs 80 um to a controller flop's D pin (2.0 fF, dfrtp_1).
.param croute={cwire*0.25e-15}

* RECEIVERS
xrxref refpin refd vdd 0 rx
xrxd dpin d vdd 0 rx
cref refd 0 {20*croute}
cd d 0 {20*croute}

* DIVIDERS
* A receiver copy buffers refd for the dividers and capture, as in the loop.
xbuf refd refd_div vdd 0 rx
xdiv1 refd_div p1 vdd 0 div2
xdiv2 p1 p2 vdd 0 div2
xdiv3 p2 p3 vdd 0 div2
cref_div refd_div 0 {15*croute}
cp1 p1 0 {10*croute}
cp2 p2 0 {10*croute}
cp3 p3 0 {60*croute + 2.4e-15}

* DETECTOR AND CAPTURE
xbbpd refd d late vdd 0 bbpd
xcapture late refd_div p1 p2 p3 ref_late load vdd 0 capture
clate late 0 {10*croute}
cref_late ref_late 0 2.0f  $ controller flop D pin; capture carries the route

.options method=trap
.tran 1p {52*period} 0 {period/200}

.control
foreach value 2n 1.25n
  alterparam period = $value
  reset
  run
  let cycle = $value
  let half = v(vdd)[0]/2

* p3 rising edges, and refd edges between the second and third
  meas tran p3first when v(p3)={vdd/2} rise=2
  meas tran p3second when v(p3)={vdd/2} rise=3
  let edges = 0
  let k = 1
  while k < 50
    meas tran refedge when v(refd)={vdd/2} rise=$&k
    if refedge > p3first
      if refedge <= p3second
        let edges = edges + 1
      end
    end
    unlet refedge
    let k = k + 1
  end

* ref_late changes after the second p3 edge, against the p3 edges around them
  let setup = 1
  let hold = 1
  let k = 1
  while k < 4
    meas tran change when v(ref_late)={vdd/2} cross=$&k td=$&p3first
    meas tran before when v(p3)={vdd/2} rise=1 td=$&change
    let after = before
    let previous = p3first
    let j = 3
    while j < 8
      meas tran edge when v(p3)={vdd/2} rise=$&j
      if edge < change
        let previous = edge
      end
      unlet edge
      let j = j + 1
    end
    if after - change < setup
      let setup = after - change
    end
    if change - previous < hold
      let hold = change - previous
    end
    unlet change before
    let k = k + 1
  end

  let setup_ps = setup*1e12
  let hold_ps = hold*1e12
  if cycle > 1.5n
    echo "div_ratio_500 = $&edges"
    echo "capture_setup_500_ps = $&setup_ps"
    echo "capture_hold_500_ps = $&hold_ps"
  else
    echo "div_ratio = $&edges"
    echo "capture_setup_ps = $&setup_ps"
    echo "capture_hold_ps = $&hold_ps"
  end
  unlet p3first p3second
end
.endc
.end
