resamp start-up: supply ramps of 100 ns and 10 us, then a kick
* ------------------------------------------------------------------
* startup.sp     residue amplifier bias start-up and recovery
* ------------------------------------------------------------------

.include ../spice/resamp.spice

* ------------------------------------------------------------------
* one amplifier with its surroundings
* ------------------------------------------------------------------

* The inputs see the DAC top plates (seven 300 fF units) through the
* top-plate switch, and the outputs see the next stage's sampler.
.subckt ampbench vdd
xamp   inp inn outp outn vcma vdd 0 resamp
xswp   inp  0 vcma vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xswn   inn  0 vcma vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xctp   inp  0 cap_cmim w=37.5u l=37.5u
xctn   inn  0 cap_cmim w=37.5u l=37.5u
xtgnp  outp vdd hp  0   sg13_lv_nmos w=20u l=0.13u ng=4 as=4.4p ad=3.8p ps=28.8u pd=24.8u
xtgpp  outp 0   hp  vdd sg13_lv_pmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xtgnn  outn vdd hn  0   sg13_lv_nmos w=20u l=0.13u ng=4 as=4.4p ad=3.8p ps=28.8u pd=24.8u
xtgpn  outn 0   hn  vdd sg13_lv_pmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xchp   hp   0 cap_cmim w=28.3u l=28.3u
xchn   hn   0 cap_cmim w=28.3u l=28.3u
* wire
cwp    outp 0 150f
cwn    outn 0 150f
* next-stage routing and gate load
cgp    outp 0 200f
cgn    outn 0 200f
.ends ampbench

* ------------------------------------------------------------------
* cases
* ------------------------------------------------------------------

* reference: supply at vdd from the start, bias forced by nodeset in .op
vref  vddr 0 {vdd}
xref  vddr ampbench

* supply ramp of 100 ns
vfast vddf 0 pwl(0 0 100n {vdd})
xfast vddf ampbench

* supply ramp of 10 us
vslow vdds 0 pwl(0 0 10u {vdd})
xslow vdds ampbench

* 100 ns ramp, then 60 uA drawn from the core's diode node for 100 ns
vkick vddk 0 pwl(0 0 100n {vdd})
xkick vddk ampbench
ikick xkick.xamp.vbc 0 pulse(0 60u 3u 5n 5n 100n 1)

.nodeset v(xref.xamp.vbc)=0.45 v(xref.xamp.gp)=0.6

* Each copy has its own supply, and its current (amplifier, bias and
* replica together) is read instead of a tail current, because extraction
* renames the devices and the common-centroid split removes XM3.
.control
save i(vref) i(vfast) i(vslow) i(vkick) xkick.xamp.vbc xfast.xamp.vbc
op
let iforced = -i(vref)
let iforced_ma = iforced*1e3
echo "supply_forced_ma = $&iforced_ma"
tran 5n 12u uic
meas tran ifast  avg i(vfast) from=2.9u  to=3u
meas tran islow  avg i(vslow) from=11.9u to=12u
meas tran ikick  avg i(vkick) from=3.9u  to=4u
meas tran ikmax  max i(vkick) from=3.11u to=4u
let rfast = -ifast/op1.iforced
let rslow = -islow/op1.iforced
let rkick = -ikick/op1.iforced
let rkmin = -ikmax/op1.iforced
echo "current_ratio = $&rfast"
echo "current_ratio = $&rslow"
echo "current_ratio = $&rkick"
echo "kick_dip_ratio = $&rkmin"
.endc

.end
