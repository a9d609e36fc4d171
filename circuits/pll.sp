.subckt pll ref clk_outp clk_outn clk_logic clk_fb4 wide clr rst rstb en cp_en hold b0 b1 b2 b3 icp0 icp1 icp2 vctrl vdd vss
xbias en ib_cml ib_amp iref_cp iref_tail vref vmid vdd vss bias
xvco tankp tankn vctrl b0 b1 b2 b3 hold vmid vref iref_tail ib_amp vdd vss vco

* FEEDBACK
xdiv2 tankp tankn half_p half_n ib_cml vdd vss div2_cml
xlevel half_p half_n half vdd vss cml2cmos
xdiv15 half fb rstb vdd vss div15_tspc
xdiv4_fb fb clk_fb4 rstb vdd vss div4_tspc
xdiv4_ref ref clk_logic rstb vdd vss div4_tspc

* LOOP
xpfd ref fb rst clr up upb dn dnb wide vdd vss pfd
xpump up upb dn dnb vctrl icp0 icp1 icp2 iref_cp cp_en vdd vss charge_pump
xfilter vctrl hold vmid vss loop_filter

* OUTPUT
xbuffer tankp tankn clk_outp clk_outn ib_cml vdd vss buffer_cml
.ends pll
