.subckt coarse_line in tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63 vdd vss
xcell0 in tap0 vdd vss coarse_cell
xcell1 tap0 tap1 vdd vss coarse_cell
xcell2 tap1 tap2 vdd vss coarse_cell
xcell3 tap2 tap3 vdd vss coarse_cell
xcell4 tap3 tap4 vdd vss coarse_cell
xcell5 tap4 tap5 vdd vss coarse_cell
xcell6 tap5 tap6 vdd vss coarse_cell
xcell7 tap6 tap7 vdd vss coarse_cell
xcell8 tap7 tap8 vdd vss coarse_cell
xcell9 tap8 tap9 vdd vss coarse_cell
xcell10 tap9 tap10 vdd vss coarse_cell
xcell11 tap10 tap11 vdd vss coarse_cell
xcell12 tap11 tap12 vdd vss coarse_cell
xcell13 tap12 tap13 vdd vss coarse_cell
xcell14 tap13 tap14 vdd vss coarse_cell
xcell15 tap14 tap15 vdd vss coarse_cell
xcell16 tap15 tap16 vdd vss coarse_cell
xcell17 tap16 tap17 vdd vss coarse_cell
xcell18 tap17 tap18 vdd vss coarse_cell
xcell19 tap18 tap19 vdd vss coarse_cell
xcell20 tap19 tap20 vdd vss coarse_cell
xcell21 tap20 tap21 vdd vss coarse_cell
xcell22 tap21 tap22 vdd vss coarse_cell
xcell23 tap22 tap23 vdd vss coarse_cell
xcell24 tap23 tap24 vdd vss coarse_cell
xcell25 tap24 tap25 vdd vss coarse_cell
xcell26 tap25 tap26 vdd vss coarse_cell
xcell27 tap26 tap27 vdd vss coarse_cell
xcell28 tap27 tap28 vdd vss coarse_cell
xcell29 tap28 tap29 vdd vss coarse_cell
xcell30 tap29 tap30 vdd vss coarse_cell
xcell31 tap30 tap31 vdd vss coarse_cell
xcell32 tap31 tap32 vdd vss coarse_cell
xcell33 tap32 tap33 vdd vss coarse_cell
xcell34 tap33 tap34 vdd vss coarse_cell
xcell35 tap34 tap35 vdd vss coarse_cell
xcell36 tap35 tap36 vdd vss coarse_cell
xcell37 tap36 tap37 vdd vss coarse_cell
xcell38 tap37 tap38 vdd vss coarse_cell
xcell39 tap38 tap39 vdd vss coarse_cell
xcell40 tap39 tap40 vdd vss coarse_cell
xcell41 tap40 tap41 vdd vss coarse_cell
xcell42 tap41 tap42 vdd vss coarse_cell
xcell43 tap42 tap43 vdd vss coarse_cell
xcell44 tap43 tap44 vdd vss coarse_cell
xcell45 tap44 tap45 vdd vss coarse_cell
xcell46 tap45 tap46 vdd vss coarse_cell
xcell47 tap46 tap47 vdd vss coarse_cell
xcell48 tap47 tap48 vdd vss coarse_cell
xcell49 tap48 tap49 vdd vss coarse_cell
xcell50 tap49 tap50 vdd vss coarse_cell
xcell51 tap50 tap51 vdd vss coarse_cell
xcell52 tap51 tap52 vdd vss coarse_cell
xcell53 tap52 tap53 vdd vss coarse_cell
xcell54 tap53 tap54 vdd vss coarse_cell
xcell55 tap54 tap55 vdd vss coarse_cell
xcell56 tap55 tap56 vdd vss coarse_cell
xcell57 tap56 tap57 vdd vss coarse_cell
xcell58 tap57 tap58 vdd vss coarse_cell
xcell59 tap58 tap59 vdd vss coarse_cell
xcell60 tap59 tap60 vdd vss coarse_cell
xcell61 tap60 tap61 vdd vss coarse_cell
xcell62 tap61 tap62 vdd vss coarse_cell
xcell63 tap62 tap63 vdd vss coarse_cell

* END LOAD
* A spare cell gives tap 63 the next-cell input that every other tap drives.
xcell_end tap63 line_end vdd vss coarse_cell
.ends coarse_line
