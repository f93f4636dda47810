tap mux code loading, walk of the coarse code 0 to 63 and back at 500 MHz

.include circuits/coarse_line.spice

.param period=2e-9
.param update={8*period}
* first rising reference edge at the pin, and the controller's code delay after it
.param first=100p
.param delta=1.5n

* SUPPLIES
vdd vdd 0 {vdd}

* REFERENCE
* 100 ps full swing is 60 ps from 20 to 80%
vref ref_src 0 pulse(0 {vdd} 50p 100p 100p {period/2-100p} {period})
rref ref_src ref_in 200
xrx ref_in line_in vdd 0 rx

* LINE, MUX, FINE LINE AND SPINE INPUT
xline line_in tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63 vdd 0 coarse_line
xmux tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63 sel0 sel1 sel2 sel3 sel4 sel5 load line_out line_load refd_div vdd 0 tap_mux
xfine line_out fine_out fine_code fine_code fine_code fine_code fine_code fine_code fine_code fine_code fine_code fine_code fine_code fine_code fine_code fine_code fine_code fine_code line_load vdd 0 fine_line
xspine fine_out spine_in vdd 0 repeater size=4
vfine fine_src 0 {vdd}
rfine fine_src fine_code 300

* LOAD
* Wired as in dll_core: a receiver copy of the reference clocks three dividers and the capture
* block. The dividers start at 000, so the first reference edge raises clk_ctl and update k
* starts at reference edge 8k.
xrefd ref_in refd vdd 0 rx
xrefd_div refd refd_div vdd 0 rx
xdiv1 refd_div p1 vdd 0 div2
xdiv2 p1 p2 vdd 0 div2
xdiv3 p2 clk_ctl vdd 0 div2
* controller clock pins and wire
cclk_ctl clk_ctl 0 10f
xcapture decision refd_div p1 p2 clk_ctl ref_late load vdd 0 capture
rdecision decision 0 1k

* CODES
* One step an update, 1.5 ns after the reference edge that raises clk_ctl, as the controller's
* registers change: 0 to 63 in updates 1 to 63, back to 0 in updates 64 to 126. Bit 0 changes
* at every step, so its crossings time every change.
vsel0 sel_src0 0 pwl(0 0 {first+1*update+delta} 0 {first+1*update+delta+100p} {vdd} 
+ {first+2*update+delta} {vdd} {first+2*update+delta+100p} 0 
+ {first+3*update+delta} 0 {first+3*update+delta+100p} {vdd} 
+ {first+4*update+delta} {vdd} {first+4*update+delta+100p} 0 
+ {first+5*update+delta} 0 {first+5*update+delta+100p} {vdd} 
+ {first+6*update+delta} {vdd} {first+6*update+delta+100p} 0 
+ {first+7*update+delta} 0 {first+7*update+delta+100p} {vdd} 
+ {first+8*update+delta} {vdd} {first+8*update+delta+100p} 0 
+ {first+9*update+delta} 0 {first+9*update+delta+100p} {vdd} 
+ {first+10*update+delta} {vdd} {first+10*update+delta+100p} 0 
+ {first+11*update+delta} 0 {first+11*update+delta+100p} {vdd} 
+ {first+12*update+delta} {vdd} {first+12*update+delta+100p} 0 
+ {first+13*update+delta} 0 {first+13*update+delta+100p} {vdd} 
+ {first+14*update+delta} {vdd} {first+14*update+delta+100p} 0 
+ {first+15*update+delta} 0 {first+15*update+delta+100p} {vdd} 
+ {first+16*update+delta} {vdd} {first+16*update+delta+100p} 0 
+ {first+17*update+delta} 0 {first+17*update+delta+100p} {vdd} 
+ {first+18*update+delta} {vdd} {first+18*update+delta+100p} 0 
+ {first+19*update+delta} 0 {first+19*update+delta+100p} {vdd} 
+ {first+20*update+delta} {vdd} {first+20*update+delta+100p} 0 
+ {first+21*update+delta} 0 {first+21*update+delta+100p} {vdd} 
+ {first+22*update+delta} {vdd} {first+22*update+delta+100p} 0 
+ {first+23*update+delta} 0 {first+23*update+delta+100p} {vdd} 
+ {first+24*update+delta} {vdd} {first+24*update+delta+100p} 0 
+ {first+25*update+delta} 0 {first+25*update+delta+100p} {vdd} 
+ {first+26*update+delta} {vdd} {first+26*update+delta+100p} 0 
+ {first+27*update+delta} 0 {first+27*update+delta+100p} {vdd} 
+ {first+28*update+delta} {vdd} {first+28*update+delta+100p} 0 
+ {first+29*update+delta} 0 {first+29*update+delta+100p} {vdd} 
+ {first+30*update+delta} {vdd} {first+30*update+delta+100p} 0 
+ {first+31*update+delta} 0 {first+31*update+delta+100p} {vdd} 
+ {first+32*update+delta} {vdd} {first+32*update+delta+100p} 0 
+ {first+33*update+delta} 0 {first+33*update+delta+100p} {vdd} 
+ {first+34*update+delta} {vdd} {first+34*update+delta+100p} 0 
+ {first+35*update+delta} 0 {first+35*update+delta+100p} {vdd} 
+ {first+36*update+delta} {vdd} {first+36*update+delta+100p} 0 
+ {first+37*update+delta} 0 {first+37*update+delta+100p} {vdd} 
+ {first+38*update+delta} {vdd} {first+38*update+delta+100p} 0 
+ {first+39*update+delta} 0 {first+39*update+delta+100p} {vdd} 
+ {first+40*update+delta} {vdd} {first+40*update+delta+100p} 0 
+ {first+41*update+delta} 0 {first+41*update+delta+100p} {vdd} 
+ {first+42*update+delta} {vdd} {first+42*update+delta+100p} 0 
+ {first+43*update+delta} 0 {first+43*update+delta+100p} {vdd} 
+ {first+44*update+delta} {vdd} {first+44*update+delta+100p} 0 
+ {first+45*update+delta} 0 {first+45*update+delta+100p} {vdd} 
+ {first+46*update+delta} {vdd} {first+46*update+delta+100p} 0 
+ {first+47*update+delta} 0 {first+47*update+delta+100p} {vdd} 
+ {first+48*update+delta} {vdd} {first+48*update+delta+100p} 0 
+ {first+49*update+delta} 0 {first+49*update+delta+100p} {vdd} 
+ {first+50*update+delta} {vdd} {first+50*update+delta+100p} 0 
+ {first+51*update+delta} 0 {first+51*update+delta+100p} {vdd} 
+ {first+52*update+delta} {vdd} {first+52*update+delta+100p} 0 
+ {first+53*update+delta} 0 {first+53*update+delta+100p} {vdd} 
+ {first+54*update+delta} {vdd} {first+54*update+delta+100p} 0 
+ {first+55*update+delta} 0 {first+55*update+delta+100p} {vdd} 
+ {first+56*update+delta} {vdd} {first+56*update+delta+100p} 0 
+ {first+57*update+delta} 0 {first+57*update+delta+100p} {vdd} 
+ {first+58*update+delta} {vdd} {first+58*update+delta+100p} 0 
+ {first+59*update+delta} 0 {first+59*update+delta+100p} {vdd} 
+ {first+60*update+delta} {vdd} {first+60*update+delta+100p} 0 
+ {first+61*update+delta} 0 {first+61*update+delta+100p} {vdd} 
+ {first+62*update+delta} {vdd} {first+62*update+delta+100p} 0 
+ {first+63*update+delta} 0 {first+63*update+delta+100p} {vdd} 
+ {first+64*update+delta} {vdd} {first+64*update+delta+100p} 0 
+ {first+65*update+delta} 0 {first+65*update+delta+100p} {vdd} 
+ {first+66*update+delta} {vdd} {first+66*update+delta+100p} 0 
+ {first+67*update+delta} 0 {first+67*update+delta+100p} {vdd} 
+ {first+68*update+delta} {vdd} {first+68*update+delta+100p} 0 
+ {first+69*update+delta} 0 {first+69*update+delta+100p} {vdd} 
+ {first+70*update+delta} {vdd} {first+70*update+delta+100p} 0 
+ {first+71*update+delta} 0 {first+71*update+delta+100p} {vdd} 
+ {first+72*update+delta} {vdd} {first+72*update+delta+100p} 0 
+ {first+73*update+delta} 0 {first+73*update+delta+100p} {vdd} 
+ {first+74*update+delta} {vdd} {first+74*update+delta+100p} 0 
+ {first+75*update+delta} 0 {first+75*update+delta+100p} {vdd} 
+ {first+76*update+delta} {vdd} {first+76*update+delta+100p} 0 
+ {first+77*update+delta} 0 {first+77*update+delta+100p} {vdd} 
+ {first+78*update+delta} {vdd} {first+78*update+delta+100p} 0 
+ {first+79*update+delta} 0 {first+79*update+delta+100p} {vdd} 
+ {first+80*update+delta} {vdd} {first+80*update+delta+100p} 0 
+ {first+81*update+delta} 0 {first+81*update+delta+100p} {vdd} 
+ {first+82*update+delta} {vdd} {first+82*update+delta+100p} 0 
+ {first+83*update+delta} 0 {first+83*update+delta+100p} {vdd} 
+ {first+84*update+delta} {vdd} {first+84*update+delta+100p} 0 
+ {first+85*update+delta} 0 {first+85*update+delta+100p} {vdd} 
+ {first+86*update+delta} {vdd} {first+86*update+delta+100p} 0 
+ {first+87*update+delta} 0 {first+87*update+delta+100p} {vdd} 
+ {first+88*update+delta} {vdd} {first+88*update+delta+100p} 0 
+ {first+89*update+delta} 0 {first+89*update+delta+100p} {vdd} 
+ {first+90*update+delta} {vdd} {first+90*update+delta+100p} 0 
+ {first+91*update+delta} 0 {first+91*update+delta+100p} {vdd} 
+ {first+92*update+delta} {vdd} {first+92*update+delta+100p} 0 
+ {first+93*update+delta} 0 {first+93*update+delta+100p} {vdd} 
+ {first+94*update+delta} {vdd} {first+94*update+delta+100p} 0 
+ {first+95*update+delta} 0 {first+95*update+delta+100p} {vdd} 
+ {first+96*update+delta} {vdd} {first+96*update+delta+100p} 0 
+ {first+97*update+delta} 0 {first+97*update+delta+100p} {vdd} 
+ {first+98*update+delta} {vdd} {first+98*update+delta+100p} 0 
+ {first+99*update+delta} 0 {first+99*update+delta+100p} {vdd} 
+ {first+100*update+delta} {vdd} {first+100*update+delta+100p} 0 
+ {first+101*update+delta} 0 {first+101*update+delta+100p} {vdd} 
+ {first+102*update+delta} {vdd} {first+102*update+delta+100p} 0 
+ {first+103*update+delta} 0 {first+103*update+delta+100p} {vdd} 
+ {first+104*update+delta} {vdd} {first+104*update+delta+100p} 0 
+ {first+105*update+delta} 0 {first+105*update+delta+100p} {vdd} 
+ {first+106*update+delta} {vdd} {first+106*update+delta+100p} 0 
+ {first+107*update+delta} 0 {first+107*update+delta+100p} {vdd} 
+ {first+108*update+delta} {vdd} {first+108*update+delta+100p} 0 
+ {first+109*update+delta} 0 {first+109*update+delta+100p} {vdd} 
+ {first+110*update+delta} {vdd} {first+110*update+delta+100p} 0 
+ {first+111*update+delta} 0 {first+111*update+delta+100p} {vdd} 
+ {first+112*update+delta} {vdd} {first+112*update+delta+100p} 0 
+ {first+113*update+delta} 0 {first+113*update+delta+100p} {vdd} 
+ {first+114*update+delta} {vdd} {first+114*update+delta+100p} 0 
+ {first+115*update+delta} 0 {first+115*update+delta+100p} {vdd} 
+ {first+116*update+delta} {vdd} {first+116*update+delta+100p} 0 
+ {first+117*update+delta} 0 {first+117*update+delta+100p} {vdd} 
+ {first+118*update+delta} {vdd} {first+118*update+delta+100p} 0 
+ {first+119*update+delta} 0 {first+119*update+delta+100p} {vdd} 
+ {first+120*update+delta} {vdd} {first+120*update+delta+100p} 0 
+ {first+121*update+delta} 0 {first+121*update+delta+100p} {vdd} 
+ {first+122*update+delta} {vdd} {first+122*update+delta+100p} 0 
+ {first+123*update+delta} 0 {first+123*update+delta+100p} {vdd} 
+ {first+124*update+delta} {vdd} {first+124*update+delta+100p} 0 
+ {first+125*update+delta} 0 {first+125*update+delta+100p} {vdd} 
+ {first+126*update+delta} {vdd} {first+126*update+delta+100p} 0)
rsel0 sel_src0 sel0 300
vsel1 sel_src1 0 pwl(0 0 {first+2*update+delta} 0 {first+2*update+delta+100p} {vdd} 
+ {first+4*update+delta} {vdd} {first+4*update+delta+100p} 0 
+ {first+6*update+delta} 0 {first+6*update+delta+100p} {vdd} 
+ {first+8*update+delta} {vdd} {first+8*update+delta+100p} 0 
+ {first+10*update+delta} 0 {first+10*update+delta+100p} {vdd} 
+ {first+12*update+delta} {vdd} {first+12*update+delta+100p} 0 
+ {first+14*update+delta} 0 {first+14*update+delta+100p} {vdd} 
+ {first+16*update+delta} {vdd} {first+16*update+delta+100p} 0 
+ {first+18*update+delta} 0 {first+18*update+delta+100p} {vdd} 
+ {first+20*update+delta} {vdd} {first+20*update+delta+100p} 0 
+ {first+22*update+delta} 0 {first+22*update+delta+100p} {vdd} 
+ {first+24*update+delta} {vdd} {first+24*update+delta+100p} 0 
+ {first+26*update+delta} 0 {first+26*update+delta+100p} {vdd} 
+ {first+28*update+delta} {vdd} {first+28*update+delta+100p} 0 
+ {first+30*update+delta} 0 {first+30*update+delta+100p} {vdd} 
+ {first+32*update+delta} {vdd} {first+32*update+delta+100p} 0 
+ {first+34*update+delta} 0 {first+34*update+delta+100p} {vdd} 
+ {first+36*update+delta} {vdd} {first+36*update+delta+100p} 0 
+ {first+38*update+delta} 0 {first+38*update+delta+100p} {vdd} 
+ {first+40*update+delta} {vdd} {first+40*update+delta+100p} 0 
+ {first+42*update+delta} 0 {first+42*update+delta+100p} {vdd} 
+ {first+44*update+delta} {vdd} {first+44*update+delta+100p} 0 
+ {first+46*update+delta} 0 {first+46*update+delta+100p} {vdd} 
+ {first+48*update+delta} {vdd} {first+48*update+delta+100p} 0 
+ {first+50*update+delta} 0 {first+50*update+delta+100p} {vdd} 
+ {first+52*update+delta} {vdd} {first+52*update+delta+100p} 0 
+ {first+54*update+delta} 0 {first+54*update+delta+100p} {vdd} 
+ {first+56*update+delta} {vdd} {first+56*update+delta+100p} 0 
+ {first+58*update+delta} 0 {first+58*update+delta+100p} {vdd} 
+ {first+60*update+delta} {vdd} {first+60*update+delta+100p} 0 
+ {first+62*update+delta} 0 {first+62*update+delta+100p} {vdd} 
+ {first+65*update+delta} {vdd} {first+65*update+delta+100p} 0 
+ {first+67*update+delta} 0 {first+67*update+delta+100p} {vdd} 
+ {first+69*update+delta} {vdd} {first+69*update+delta+100p} 0 
+ {first+71*update+delta} 0 {first+71*update+delta+100p} {vdd} 
+ {first+73*update+delta} {vdd} {first+73*update+delta+100p} 0 
+ {first+75*update+delta} 0 {first+75*update+delta+100p} {vdd} 
+ {first+77*update+delta} {vdd} {first+77*update+delta+100p} 0 
+ {first+79*update+delta} 0 {first+79*update+delta+100p} {vdd} 
+ {first+81*update+delta} {vdd} {first+81*update+delta+100p} 0 
+ {first+83*update+delta} 0 {first+83*update+delta+100p} {vdd} 
+ {first+85*update+delta} {vdd} {first+85*update+delta+100p} 0 
+ {first+87*update+delta} 0 {first+87*update+delta+100p} {vdd} 
+ {first+89*update+delta} {vdd} {first+89*update+delta+100p} 0 
+ {first+91*update+delta} 0 {first+91*update+delta+100p} {vdd} 
+ {first+93*update+delta} {vdd} {first+93*update+delta+100p} 0 
+ {first+95*update+delta} 0 {first+95*update+delta+100p} {vdd} 
+ {first+97*update+delta} {vdd} {first+97*update+delta+100p} 0 
+ {first+99*update+delta} 0 {first+99*update+delta+100p} {vdd} 
+ {first+101*update+delta} {vdd} {first+101*update+delta+100p} 0 
+ {first+103*update+delta} 0 {first+103*update+delta+100p} {vdd} 
+ {first+105*update+delta} {vdd} {first+105*update+delta+100p} 0 
+ {first+107*update+delta} 0 {first+107*update+delta+100p} {vdd} 
+ {first+109*update+delta} {vdd} {first+109*update+delta+100p} 0 
+ {first+111*update+delta} 0 {first+111*update+delta+100p} {vdd} 
+ {first+113*update+delta} {vdd} {first+113*update+delta+100p} 0 
+ {first+115*update+delta} 0 {first+115*update+delta+100p} {vdd} 
+ {first+117*update+delta} {vdd} {first+117*update+delta+100p} 0 
+ {first+119*update+delta} 0 {first+119*update+delta+100p} {vdd} 
+ {first+121*update+delta} {vdd} {first+121*update+delta+100p} 0 
+ {first+123*update+delta} 0 {first+123*update+delta+100p} {vdd} 
+ {first+125*update+delta} {vdd} {first+125*update+delta+100p} 0)
rsel1 sel_src1 sel1 300
vsel2 sel_src2 0 pwl(0 0 {first+4*update+delta} 0 {first+4*update+delta+100p} {vdd} 
+ {first+8*update+delta} {vdd} {first+8*update+delta+100p} 0 
+ {first+12*update+delta} 0 {first+12*update+delta+100p} {vdd} 
+ {first+16*update+delta} {vdd} {first+16*update+delta+100p} 0 
+ {first+20*update+delta} 0 {first+20*update+delta+100p} {vdd} 
+ {first+24*update+delta} {vdd} {first+24*update+delta+100p} 0 
+ {first+28*update+delta} 0 {first+28*update+delta+100p} {vdd} 
+ {first+32*update+delta} {vdd} {first+32*update+delta+100p} 0 
+ {first+36*update+delta} 0 {first+36*update+delta+100p} {vdd} 
+ {first+40*update+delta} {vdd} {first+40*update+delta+100p} 0 
+ {first+44*update+delta} 0 {first+44*update+delta+100p} {vdd} 
+ {first+48*update+delta} {vdd} {first+48*update+delta+100p} 0 
+ {first+52*update+delta} 0 {first+52*update+delta+100p} {vdd} 
+ {first+56*update+delta} {vdd} {first+56*update+delta+100p} 0 
+ {first+60*update+delta} 0 {first+60*update+delta+100p} {vdd} 
+ {first+67*update+delta} {vdd} {first+67*update+delta+100p} 0 
+ {first+71*update+delta} 0 {first+71*update+delta+100p} {vdd} 
+ {first+75*update+delta} {vdd} {first+75*update+delta+100p} 0 
+ {first+79*update+delta} 0 {first+79*update+delta+100p} {vdd} 
+ {first+83*update+delta} {vdd} {first+83*update+delta+100p} 0 
+ {first+87*update+delta} 0 {first+87*update+delta+100p} {vdd} 
+ {first+91*update+delta} {vdd} {first+91*update+delta+100p} 0 
+ {first+95*update+delta} 0 {first+95*update+delta+100p} {vdd} 
+ {first+99*update+delta} {vdd} {first+99*update+delta+100p} 0 
+ {first+103*update+delta} 0 {first+103*update+delta+100p} {vdd} 
+ {first+107*update+delta} {vdd} {first+107*update+delta+100p} 0 
+ {first+111*update+delta} 0 {first+111*update+delta+100p} {vdd} 
+ {first+115*update+delta} {vdd} {first+115*update+delta+100p} 0 
+ {first+119*update+delta} 0 {first+119*update+delta+100p} {vdd} 
+ {first+123*update+delta} {vdd} {first+123*update+delta+100p} 0)
rsel2 sel_src2 sel2 300
vsel3 sel_src3 0 pwl(0 0 {first+8*update+delta} 0 {first+8*update+delta+100p} {vdd} 
+ {first+16*update+delta} {vdd} {first+16*update+delta+100p} 0 
+ {first+24*update+delta} 0 {first+24*update+delta+100p} {vdd} 
+ {first+32*update+delta} {vdd} {first+32*update+delta+100p} 0 
+ {first+40*update+delta} 0 {first+40*update+delta+100p} {vdd} 
+ {first+48*update+delta} {vdd} {first+48*update+delta+100p} 0 
+ {first+56*update+delta} 0 {first+56*update+delta+100p} {vdd} 
+ {first+71*update+delta} {vdd} {first+71*update+delta+100p} 0 
+ {first+79*update+delta} 0 {first+79*update+delta+100p} {vdd} 
+ {first+87*update+delta} {vdd} {first+87*update+delta+100p} 0 
+ {first+95*update+delta} 0 {first+95*update+delta+100p} {vdd} 
+ {first+103*update+delta} {vdd} {first+103*update+delta+100p} 0 
+ {first+111*update+delta} 0 {first+111*update+delta+100p} {vdd} 
+ {first+119*update+delta} {vdd} {first+119*update+delta+100p} 0)
rsel3 sel_src3 sel3 300
vsel4 sel_src4 0 pwl(0 0 {first+16*update+delta} 0 {first+16*update+delta+100p} {vdd} 
+ {first+32*update+delta} {vdd} {first+32*update+delta+100p} 0 
+ {first+48*update+delta} 0 {first+48*update+delta+100p} {vdd} 
+ {first+79*update+delta} {vdd} {first+79*update+delta+100p} 0 
+ {first+95*update+delta} 0 {first+95*update+delta+100p} {vdd} 
+ {first+111*update+delta} {vdd} {first+111*update+delta+100p} 0)
rsel4 sel_src4 sel4 300
vsel5 sel_src5 0 pwl(0 0 {first+32*update+delta} 0 {first+32*update+delta+100p} {vdd} 
+ {first+95*update+delta} {vdd} {first+95*update+delta+100p} 0)
rsel5 sel_src5 sel5 300

* START STATE
* code 0 in the code and select latches, dividers at 000
.ic v(xdiv1.qb)={vdd} v(p1)=0 v(xdiv2.qb)={vdd} v(p2)=0 v(xdiv3.qb)={vdd} v(clk_ctl)=0
+ v(xmux.xcl0.x)=0 v(xmux.c0)=0 v(xmux.cn0)={vdd} v(xmux.xcl1.x)=0 v(xmux.c1)=0 v(xmux.cn1)={vdd} v(xmux.xcl2.x)=0 v(xmux.c2)=0 v(xmux.cn2)={vdd} v(xmux.xcl3.x)=0 v(xmux.c3)=0 v(xmux.cn3)={vdd} v(xmux.xcl4.x)=0 v(xmux.c4)=0 v(xmux.cn4)={vdd} v(xmux.xcl5.x)=0 v(xmux.c5)=0 v(xmux.cn5)={vdd}
+ v(xmux.xlp0.x)=0 v(xmux.pos0)={vdd} v(xmux.posb0)=0
+ v(xmux.xlp1.x)={vdd} v(xmux.pos1)=0 v(xmux.posb1)={vdd}
+ v(xmux.xlp2.x)={vdd} v(xmux.pos2)=0 v(xmux.posb2)={vdd}
+ v(xmux.xlp3.x)={vdd} v(xmux.pos3)=0 v(xmux.posb3)={vdd}
+ v(xmux.xlp4.x)={vdd} v(xmux.pos4)=0 v(xmux.posb4)={vdd}
+ v(xmux.xlp5.x)={vdd} v(xmux.pos5)=0 v(xmux.posb5)={vdd}
+ v(xmux.xlp6.x)={vdd} v(xmux.pos6)=0 v(xmux.posb6)={vdd}
+ v(xmux.xlp7.x)={vdd} v(xmux.pos7)=0 v(xmux.posb7)={vdd}
+ v(xmux.xlg0.x)=0 v(xmux.grp0)={vdd} v(xmux.grpb0)=0
+ v(xmux.xlg1.x)={vdd} v(xmux.grp1)=0 v(xmux.grpb1)={vdd}
+ v(xmux.xlg2.x)={vdd} v(xmux.grp2)=0 v(xmux.grpb2)={vdd}
+ v(xmux.xlg3.x)={vdd} v(xmux.grp3)=0 v(xmux.grpb3)={vdd}
+ v(xmux.xlg4.x)={vdd} v(xmux.grp4)=0 v(xmux.grpb4)={vdd}
+ v(xmux.xlg5.x)={vdd} v(xmux.grp5)=0 v(xmux.grpb5)={vdd}
+ v(xmux.xlg6.x)={vdd} v(xmux.grp6)=0 v(xmux.grpb6)={vdd}
+ v(xmux.xlg7.x)={vdd} v(xmux.grp7)=0 v(xmux.grpb7)={vdd}

* An edge count and pulse widths need no 1 ps step: at 30 ps with reltol 2e-3 the edges of out move
* by under 25 ps against a 10 ps step (tt), and the run takes 40 % of the time.
.save v(ref_in) v(line_out) v(fine_out) v(sel0) v(clk_ctl) v(load) v(line_load)
.options method=trap klu reltol=2e-3
.tran 1p {first+127*update+6*period} 0 30p

.control
run
* as the parameters above
let cycle = 2e-9
let update = 8*cycle
let first = 100e-12
let t_end = first + 127*update + 6*cycle

* A measure that fails keeps the value it had, so each one starts from 0 and is checked.
let failed = 0

* CODE CHANGES
* Every change must come after clk_ctl rises and before load rises in its own update.
let outside = 0
let changes = 0
let phase = vector(126)
let k = 1
while k <= 126
  let index = k + 1
  let clk_edge = 0
  let change = 0
  let load_edge = 0
  let out_edge = 0
  meas tran clk_edge when v(clk_ctl)=0.9 rise=$&index
  meas tran change when v(sel0)=0.9 cross=$&k
  meas tran load_edge when v(load)=0.9 rise=1 from=$&clk_edge
  if clk_edge = 0 or change = 0 or load_edge = 0
    let failed = failed + 1
  end
  if change <= clk_edge or change >= load_edge
    let outside = outside + 1
  end

* phase of the change after the last rising edge of out
  let window_start = change - cycle
  meas tran out_edge when v(line_out)=0.9 rise=1 from=$&window_start
  if out_edge = 0
    let failed = failed + 1
  end
  let offset = change - out_edge
  if offset < 0
    let offset = offset + cycle
  end
  let phase[k-1] = offset
  let changes = changes + 1
  let k = k + 1
end

* Phases closer than 2 ps (around the period) count once, so a code revisited on the way down
* adds none.
let phases = 0
let k = 0
while k < 126
  let fresh = 1
  let j = 0
  while j < k
    let gap = abs(phase[k] - phase[j])
    if gap < 2e-12 or gap > cycle - 2e-12
      let fresh = 0
    end
    let j = j + 1
  end
  let phases = phases + fresh
  let k = k + 1
end

* EDGE COUNT
* From half a period before the first edge of out after three cycles to a whole number of periods
* later, when the code is back at 0, so the count expected is the number of periods.
let settle = first + 3*cycle
let first_rise = 0
meas tran first_rise when v(line_out)=0.9 rise=1 from=$&settle
if first_rise = 0
  let failed = failed + 1
end
let t_start = first_rise - cycle/2
let periods = floor((t_end - cycle - t_start)/cycle)
let t_stop = t_start + periods*cycle
let last_load = first + 126*update + 5*cycle
if t_stop < last_load
  echo "error: the window ends before the last code is loaded"
  quit 1
end
let points = length(time)
let later = time[1,points-1]
let inside = (later gt t_start) * (later lt t_stop)
let above = v(line_out) gt 0.9
let step = above[1,points-1] - above[0,points-2]
let rises = floor(mean((step gt 0.5)*inside)*(points-1) + 0.5)
let falls = floor(mean((step lt -0.5)*inside)*(points-1) + 0.5)
let above_fine = v(fine_out) gt 0.9
let step_fine = above_fine[1,points-1] - above_fine[0,points-2]
let rises_fine = floor(mean((step_fine gt 0.5)*inside)*(points-1) + 0.5)
let extra = abs(rises - periods)
if abs(rises_fine - periods) > extra
  let extra = abs(rises_fine - periods)
end

* NARROWEST PULSE
let crossings = rises + falls
let min_pulse = cycle
let last = 0
let k = 1
while k <= crossings
  let edge = 0
  meas tran edge when v(line_out)=0.9 cross=$&k from=$&t_start to=$&t_stop
  if edge = 0
    let failed = failed + 1
  end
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
* Over updates 2 to 62 out gains 60 coarse steps on the reference, and over updates 65
* to 125 it loses as many. Half the difference is the step that the mux really took, which is
* zero when the selects never move.
let up_from = first + 2*update + 6*cycle
let up_to = first + 62*update + 6*cycle
let down_from = first + 65*update + 6*cycle
let down_to = first + 125*update + 6*cycle
let up_first = 0
let up_last = 0
let down_first = 0
let down_last = 0
meas tran up_first when v(line_out)=0.9 rise=1 from=$&up_from
meas tran up_last when v(line_out)=0.9 rise=1 from=$&up_to
meas tran down_first when v(line_out)=0.9 rise=1 from=$&down_from
meas tran down_last when v(line_out)=0.9 rise=1 from=$&down_to
if up_first = 0 or up_last = 0 or down_first = 0 or down_last = 0
  let failed = failed + 1
end
let up_inside = (later gt up_first - cycle/2) * (later lt up_last + cycle/2)
let down_inside = (later gt down_first - cycle/2) * (later lt down_last + cycle/2)
let up_count = floor(mean((step gt 0.5)*up_inside)*(points-1) + 0.5)
let down_count = floor(mean((step gt 0.5)*down_inside)*(points-1) + 0.5)
let step_up = (up_last - up_first - (up_count - 1)*cycle)/60
let step_down = (down_last - down_first - (down_count - 1)*cycle)/60
let tracked_step_ps = (step_up - step_down)/2*1e12

if failed > 0
  echo "error: $&failed measures failed"
  quit 1
end
echo "code_changes = $&changes"
echo "code_changes_outside = $&outside"
echo "phases = $&phases"
echo "expected_edges = $&periods"
echo "extra_edges = $&extra"
echo "min_pulse_ps = $&min_pulse_ps"
echo "tracked_step_ps = $&tracked_step_ps"
if outside > 0
  echo "error: a code change falls outside its window between clk_ctl and load"
  quit 1
end
.endc
.end
