tap mux glitch test, every adjacent code pair both ways at 800 MHz

.include circuits/coarse_line.spice

* SUPPLIES
vdd vdd 0 {vdd}
vline vdd_line 0 {vdd}

* REFERENCE
* 100 ps full swing is 60 ps from 20 to 80%
vref ref_src 0 pulse(0 {vdd} 0.2n 100p 100p 525p 1250p)
rref ref_src ref_in 200
xrx ref_in line_in vdd 0 rx

* LINE AND MUX
xline line_in tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63 vdd_line 0 coarse_line
xmux tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63 sel0 sel1 sel2 sel3 sel4 sel5 out vdd_line 0 tap_mux
xfine out fine_out fine_code fine_code fine_code fine_code fine_code fine_code fine_code fine_code fine_code fine_code fine_code fine_code fine_code fine_code fine_code fine_code vdd 0 fine_line
vfine fine_code_src 0 {vdd}
rfine fine_code_src fine_code 300

* CODE
* Codes step 0 to 63 and back, one change every period plus 10 ps, so the change sweeps the whole period.
vsel0 selsrc0 0 pwl(0 0 8.000n 0 8.060n {vdd} 9.260n {vdd} 9.320n 0 10.520n 0 10.580n {vdd} 11.780n {vdd} 11.840n 0 13.040n 0 13.100n {vdd} 14.300n {vdd} 14.360n 0 15.560n 0 15.620n {vdd} 16.820n {vdd} 16.880n 0 18.080n 0 18.140n {vdd} 19.340n {vdd} 19.400n 0 20.600n 0 20.660n {vdd} 21.860n {vdd} 21.920n 0 23.120n 0 23.180n {vdd} 24.380n {vdd} 24.440n 0 25.640n 0 25.700n {vdd} 26.900n {vdd} 26.960n 0 28.160n 0 28.220n {vdd} 29.420n {vdd} 29.480n 0 30.680n 0 30.740n {vdd} 31.940n {vdd} 32.000n 0 33.200n 0 33.260n {vdd} 34.460n {vdd} 34.520n 0 35.720n 0 35.780n {vdd} 36.980n {vdd} 37.040n 0 38.240n 0 38.300n {vdd} 39.500n {vdd} 39.560n 0 40.760n 0 40.820n {vdd} 42.020n {vdd} 42.080n 0 43.280n 0 43.340n {vdd} 44.540n {vdd} 44.600n 0 45.800n 0 45.860n {vdd} 47.060n {vdd} 47.120n 0 48.320n 0 48.380n {vdd} 49.580n {vdd} 49.640n 0 50.840n 0 50.900n {vdd} 52.100n {vdd} 52.160n 0 53.360n 0 53.420n {vdd} 54.620n {vdd} 54.680n 0 55.880n 0 55.940n {vdd} 57.140n {vdd} 57.200n 0 58.400n 0 58.460n {vdd} 59.660n {vdd} 59.720n 0 60.920n 0 60.980n {vdd} 62.180n {vdd} 62.240n 0 63.440n 0 63.500n {vdd} 64.700n {vdd} 64.760n 0 65.960n 0 66.020n {vdd} 67.220n {vdd} 67.280n 0 68.480n 0 68.540n {vdd} 69.740n {vdd} 69.800n 0 71.000n 0 71.060n {vdd} 72.260n {vdd} 72.320n 0 73.520n 0 73.580n {vdd} 74.780n {vdd} 74.840n 0 76.040n 0 76.100n {vdd} 77.300n {vdd} 77.360n 0 78.560n 0 78.620n {vdd} 79.820n {vdd} 79.880n 0 81.080n 0 81.140n {vdd} 82.340n {vdd} 82.400n 0 83.600n 0 83.660n {vdd} 84.860n {vdd} 84.920n 0 86.120n 0 86.180n {vdd} 87.380n {vdd} 87.440n 0 88.640n 0 88.700n {vdd} 89.900n {vdd} 89.960n 0 91.160n 0 91.220n {vdd} 92.420n {vdd} 92.480n 0 93.680n 0 93.740n {vdd} 94.940n {vdd} 95.000n 0 96.200n 0 96.260n {vdd} 97.460n {vdd} 97.520n 0 98.720n 0 98.780n {vdd} 99.980n {vdd} 100.040n 0 101.240n 0 101.300n {vdd} 102.500n {vdd} 102.560n 0 103.760n 0 103.820n {vdd} 105.020n {vdd} 105.080n 0 106.280n 0 106.340n {vdd} 107.540n {vdd} 107.600n 0 108.800n 0 108.860n {vdd} 110.060n {vdd} 110.120n 0 111.320n 0 111.380n {vdd} 112.580n {vdd} 112.640n 0 113.840n 0 113.900n {vdd} 115.100n {vdd} 115.160n 0 116.360n 0 116.420n {vdd} 117.620n {vdd} 117.680n 0 118.880n 0 118.940n {vdd} 120.140n {vdd} 120.200n 0 121.400n 0 121.460n {vdd} 122.660n {vdd} 122.720n 0 123.920n 0 123.980n {vdd} 125.180n {vdd} 125.240n 0 126.440n 0 126.500n {vdd} 127.700n {vdd} 127.760n 0 128.960n 0 129.020n {vdd} 130.220n {vdd} 130.280n 0 131.480n 0 131.540n {vdd} 132.740n {vdd} 132.800n 0 134.000n 0 134.060n {vdd} 135.260n {vdd} 135.320n 0 136.520n 0 136.580n {vdd} 137.780n {vdd} 137.840n 0 139.040n 0 139.100n {vdd} 140.300n {vdd} 140.360n 0 141.560n 0 141.620n {vdd} 142.820n {vdd} 142.880n 0 144.080n 0 144.140n {vdd} 145.340n {vdd} 145.400n 0 146.600n 0 146.660n {vdd} 147.860n {vdd} 147.920n 0 149.120n 0 149.180n {vdd} 150.380n {vdd} 150.440n 0 151.640n 0 151.700n {vdd} 152.900n {vdd} 152.960n 0 154.160n 0 154.220n {vdd} 155.420n {vdd} 155.480n 0 156.680n 0 156.740n {vdd} 157.940n {vdd} 158.000n 0 159.200n 0 159.260n {vdd} 160.460n {vdd} 160.520n 0 161.720n 0 161.780n {vdd} 162.980n {vdd} 163.040n 0 164.240n 0 164.300n {vdd} 165.500n {vdd} 165.560n 0)
rsel0 selsrc0 sel0 300
vsel1 selsrc1 0 pwl(0 0 9.260n 0 9.320n {vdd} 11.780n {vdd} 11.840n 0 14.300n 0 14.360n {vdd} 16.820n {vdd} 16.880n 0 19.340n 0 19.400n {vdd} 21.860n {vdd} 21.920n 0 24.380n 0 24.440n {vdd} 26.900n {vdd} 26.960n 0 29.420n 0 29.480n {vdd} 31.940n {vdd} 32.000n 0 34.460n 0 34.520n {vdd} 36.980n {vdd} 37.040n 0 39.500n 0 39.560n {vdd} 42.020n {vdd} 42.080n 0 44.540n 0 44.600n {vdd} 47.060n {vdd} 47.120n 0 49.580n 0 49.640n {vdd} 52.100n {vdd} 52.160n 0 54.620n 0 54.680n {vdd} 57.140n {vdd} 57.200n 0 59.660n 0 59.720n {vdd} 62.180n {vdd} 62.240n 0 64.700n 0 64.760n {vdd} 67.220n {vdd} 67.280n 0 69.740n 0 69.800n {vdd} 72.260n {vdd} 72.320n 0 74.780n 0 74.840n {vdd} 77.300n {vdd} 77.360n 0 79.820n 0 79.880n {vdd} 82.340n {vdd} 82.400n 0 84.860n 0 84.920n {vdd} 88.640n {vdd} 88.700n 0 91.160n 0 91.220n {vdd} 93.680n {vdd} 93.740n 0 96.200n 0 96.260n {vdd} 98.720n {vdd} 98.780n 0 101.240n 0 101.300n {vdd} 103.760n {vdd} 103.820n 0 106.280n 0 106.340n {vdd} 108.800n {vdd} 108.860n 0 111.320n 0 111.380n {vdd} 113.840n {vdd} 113.900n 0 116.360n 0 116.420n {vdd} 118.880n {vdd} 118.940n 0 121.400n 0 121.460n {vdd} 123.920n {vdd} 123.980n 0 126.440n 0 126.500n {vdd} 128.960n {vdd} 129.020n 0 131.480n 0 131.540n {vdd} 134.000n {vdd} 134.060n 0 136.520n 0 136.580n {vdd} 139.040n {vdd} 139.100n 0 141.560n 0 141.620n {vdd} 144.080n {vdd} 144.140n 0 146.600n 0 146.660n {vdd} 149.120n {vdd} 149.180n 0 151.640n 0 151.700n {vdd} 154.160n {vdd} 154.220n 0 156.680n 0 156.740n {vdd} 159.200n {vdd} 159.260n 0 161.720n 0 161.780n {vdd} 164.240n {vdd} 164.300n 0)
rsel1 selsrc1 sel1 300
vsel2 selsrc2 0 pwl(0 0 11.780n 0 11.840n {vdd} 16.820n {vdd} 16.880n 0 21.860n 0 21.920n {vdd} 26.900n {vdd} 26.960n 0 31.940n 0 32.000n {vdd} 36.980n {vdd} 37.040n 0 42.020n 0 42.080n {vdd} 47.060n {vdd} 47.120n 0 52.100n 0 52.160n {vdd} 57.140n {vdd} 57.200n 0 62.180n 0 62.240n {vdd} 67.220n {vdd} 67.280n 0 72.260n 0 72.320n {vdd} 77.300n {vdd} 77.360n 0 82.340n 0 82.400n {vdd} 91.160n {vdd} 91.220n 0 96.200n 0 96.260n {vdd} 101.240n {vdd} 101.300n 0 106.280n 0 106.340n {vdd} 111.320n {vdd} 111.380n 0 116.360n 0 116.420n {vdd} 121.400n {vdd} 121.460n 0 126.440n 0 126.500n {vdd} 131.480n {vdd} 131.540n 0 136.520n 0 136.580n {vdd} 141.560n {vdd} 141.620n 0 146.600n 0 146.660n {vdd} 151.640n {vdd} 151.700n 0 156.680n 0 156.740n {vdd} 161.720n {vdd} 161.780n 0)
rsel2 selsrc2 sel2 300
vsel3 selsrc3 0 pwl(0 0 16.820n 0 16.880n {vdd} 26.900n {vdd} 26.960n 0 36.980n 0 37.040n {vdd} 47.060n {vdd} 47.120n 0 57.140n 0 57.200n {vdd} 67.220n {vdd} 67.280n 0 77.300n 0 77.360n {vdd} 96.200n {vdd} 96.260n 0 106.280n 0 106.340n {vdd} 116.360n {vdd} 116.420n 0 126.440n 0 126.500n {vdd} 136.520n {vdd} 136.580n 0 146.600n 0 146.660n {vdd} 156.680n {vdd} 156.740n 0)
rsel3 selsrc3 sel3 300
vsel4 selsrc4 0 pwl(0 0 26.900n 0 26.960n {vdd} 47.060n {vdd} 47.120n 0 67.220n 0 67.280n {vdd} 106.280n {vdd} 106.340n 0 126.440n 0 126.500n {vdd} 146.600n {vdd} 146.660n 0)
rsel4 selsrc4 sel4 300
vsel5 selsrc5 0 pwl(0 0 47.060n 0 47.120n {vdd} 126.440n {vdd} 126.500n 0)
rsel5 selsrc5 sel5 300

.options method=trap
.tran 1p 175.5n 0 20p

.control
run

* WINDOW
* Start half a period before an output edge at code 0 and stop a whole number of periods later,
* when the code is back at 0, so the count expected is the number of periods.
meas tran first_rise when v(out)=0.9 rise=1 from=5n
if first_rise < 5e-9
  echo "error: no output edge at code 0"
  quit 1
end
let t_start = first_rise - 6.25e-10
let periods = floor((1.755e-07 - 3e-9 - t_start)/1.25e-09)
let t_stop = t_start + periods*1.25e-09

* EDGE COUNT
let above = v(out) gt 0.9
let points = length(above)
let step = above[1,points-1] - above[0,points-2]
let later = time[1,points-1]
let inside = (later gt t_start) * (later lt t_stop)
let rises = floor(mean((step gt 0.5)*inside)*(points-1) + 0.5)
let falls = floor(mean((step lt -0.5)*inside)*(points-1) + 0.5)
let extra = abs(rises - periods)

* NARROWEST PULSE
let crossings = rises + falls
let min_pulse = 1
let last = 0
let k = 1
while k <= crossings
  meas tran edge when v(out)=0.9 cross=$&k from=$&t_start to=$&t_stop
  if k > 1
    let width = edge - last
    if width < min_pulse
      let min_pulse = width
    end
  end
  let last = edge
  let k = k + 1
end
let min_pulse_ps = min_pulse*1e12

* TRACKING
* While the code climbs one step a period the output period is T plus one coarse step, and T minus
* one step on the way down. Half their difference is the step that the mux really took, which
* is zero when the selects never move.
let above_up = (v(out) gt 0.9)*(time gt 20e-9)*(time lt 80e-9)
let above_down = (v(out) gt 0.9)*(time gt 100e-9)*(time lt 160e-9)
let up_count = floor(mean((above_up[1,points-1] - above_up[0,points-2]) gt 0.5)*(points-1) + 0.5)
let down_count = floor(mean((above_down[1,points-1] - above_down[0,points-2]) gt 0.5)*(points-1) + 0.5)
meas tran up_first when v(out)=0.9 rise=1 from=20n
meas tran down_first when v(out)=0.9 rise=1 from=100n
let up_last_index = up_count
let down_last_index = down_count
meas tran up_last when v(out)=0.9 rise=$&up_last_index from=20n
meas tran down_last when v(out)=0.9 rise=$&down_last_index from=100n
if up_count < 10 or down_count < 10
  echo "error: too few output edges to measure tracking"
  quit 1
end
let period_up = (up_last - up_first)/(up_count - 1)
let period_down = (down_last - down_first)/(down_count - 1)
let tracked_step_ps = (period_up - period_down)/2*1e12

let changes = 126
echo "expected_edges = $&periods"
echo "extra_edges = $&extra"
echo "min_pulse_ps = $&min_pulse_ps"
echo "code_changes = $&changes"
echo "tracked_step_ps = $&tracked_step_ps"
.endc
.end
