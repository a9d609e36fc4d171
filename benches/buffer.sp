buffer_cml at the VCO's least amplitude into the sampler

* TANK DRIVE, 400 ohm a side, twice the tank's own Rp/2
* Each corner is driven just below the least single-ended amplitude that the tuning bench measured there
* over all bands and vctrl (0.221 V at tt, 0.122 V at ss, 0.326 V at ff, band 15 at vctrl 0.3 V). The
* three corners differ in supply, so the supply picks the drive.
.param drive={vdd < 1.17 ? 0.12 : vdd < 1.23 ? 0.215 : 0.32}
vtankp srcp 0 dc {vdd} ac 1 sin({vdd} {drive} 6e9 0 0 0)
vtankn srcn 0 dc {vdd} ac 1 180 sin({vdd} {drive} 6e9 0 0 180)
rtankp srcp tankp 400
rtankn srcn tankn 400

* CML BIAS LINE, as the bias block makes it
vddaux vddaux 0 {vdd}
ibias vddaux ibias 100u
xbias ibias ibias 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* BUFFER AND SAMPLER
vddbuffer vddbuffer 0 {vdd}
xbuffer tankp tankn outp outn ibias vddbuffer 0 buffer_cml
xsamplerp outp 0 cap_cmim w=11.5u l=11.5u ; 200 fF
xsamplern outn 0 cap_cmim w=11.5u l=11.5u

* A 1 Tohm shunt on every node settles the operating point of mismatch samples whose first Newton
* step finds the AC-coupled gate nodes singular. It changes no result.
.options method=trap rshunt=1e12

.control
* 200 steps a cycle, 20 cycles measured after 12 ns
* The sine starts at t = 0 with the coupling caps at their operating point. The 20 k interstage high-pass
* (about 4 ns) then moves the crossings by about 0.2 % at ss for the first few nanoseconds, so the count
* starts once it has settled.
tran 0.8333p 16n 0 0.8333p
meas tran rise_first when v(outp)=v(outn) rise=1 td=12n
meas tran rise_last when v(outp)=v(outn) rise=21 td=12n
meas tran fall_first when v(outp)=v(outn) fall=1 td=12n
meas tran fall_last when v(outp)=v(outn) fall=21 td=12n
let differential = v(outp) - v(outn)
let drawn = -v(vddbuffer) * i(vddbuffer)
meas tran peak_high_v max differential from=12n to=16n
meas tran peak_low_v min differential from=12n to=16n
meas tran supply_w avg drawn from=12n to=16n
let period = (rise_last - rise_first) / 20
let delay = (fall_first + fall_last - rise_first - rise_last) / 2
let duty_pct = 100 * (delay / period - floor(delay / period))
let swing_mv = 1000 * (peak_high_v - peak_low_v)
let power_mw = 1000 * supply_w
print duty_pct swing_mv power_mw

* input capacitance a side, small signal at 6 GHz
ac lin 1 6e9 6e9
let cin_ff = 1e15 * imag(-i(vtankp) / v(tankp)) / (2 * pi * 6e9)
print cin_ff
.endc

.end
