lovresidue noise bench
* ------------------------------------------------------------------
* noise.sp     amplify-phase and track-phase noise estimate
* ------------------------------------------------------------------
* ngspice has no periodic noise analysis, so both phases are frozen
* and analysed with .noise. The figure is an estimate.

.include ../spice/sampler.spice
.include ../spice/cdac.spice
.include ../spice/resamp.spice
.include ../benches/environment.spice

* ------------------------------------------------------------------
* supplies and references
* ------------------------------------------------------------------
vdd   vdd 0 {vdd}
vhi   hi 0 {vdd}
vlo   lo 0 0
vrp   vrefp_src 0 dc 0.85 ac 0.5
rrp   vrefp_src vrefp 5
vrn   vrefn_src 0 dc 0.35 ac 0.5 180
rrn   vrefn_src vrefn 5

* ------------------------------------------------------------------
* amplify phase: every bottom plate on its reference
* ------------------------------------------------------------------
* All seven p-side plates sit on vrefp, so the references' AC drive
* gives the stage gain. The top plates float in phi2 and are held at
* vcma by noiseless 10 Mohm resistors, only to give an operating point
* (gate leakage through anything much larger pulls them off vcma).

xdaca  abp1 abp2 abp3 abp4 abp5 abp6 abp7 abn1 abn2 abn3 abn4 abn5 abn6 abn7 atopp atopn vrefp vrefn avcma
+      hi lo hi lo hi lo hi lo hi lo hi lo hi lo lo hi hi vdd 0 cdac
rholdp atopp avcma 10meg noisy=0
rholdn atopn avcma 10meg noisy=0
xampa  atopp atopn aoutp aoutn avcma vdd 0 resamp
xnexta aoutp aoutn aholdp aholdn abotp abotn hi hi vdd 0 nextstage

* ------------------------------------------------------------------
* track phase: sampler and top-plate switches on
* ------------------------------------------------------------------
vip   inp_src 0 dc 0.6 ac 1
rip   inp_src inp 25
cpp   inp 0 2p
vin   inn_src 0 dc 0.6
rin   inn_src inn 25
cpn   inn 0 2p

xsamp  inp inn bbp1 bbp2 bbp3 bbp4 bbp5 bbp6 bbp7 bbn1 bbn2 bbn3 bbn4 bbn5 bbn6 bbn7 hi lo vdd 0 sampler
xdacb  bbp1 bbp2 bbp3 bbp4 bbp5 bbp6 bbp7 bbn1 bbn2 bbn3 bbn4 bbn5 bbn6 bbn7 btopp btopn vrefp vrefn bvcma
+      lo lo lo lo lo lo lo lo lo lo lo lo lo lo hi lo lo vdd 0 cdac
xampb  btopp btopn boutp boutn bvcma vdd 0 resamp
xnextb boutp boutn bholdp bholdn bbotp bbotn lo lo vdd 0 nextstage

* held difference on the next stage: (holdp - botp) - (holdn - botn)
eheldp heldp 0 aholdp abotp 1
eheld  held heldp abotn aholdn 1

* sampled charge over 7 Cu: mean bottom-plate difference less the top-plate one
bsample sample 0 v = (v(bbp1) + v(bbp2) + v(bbp3) + v(bbp4) + v(bbp5) + v(bbp6) + v(bbp7)
+ - v(bbn1) - v(bbn2) - v(bbn3) - v(bbn4) - v(bbn5) - v(bbn6) - v(bbn7)) / 7 - v(btopp) + v(btopn)

.control
op
let op_topp  = v(atopp)
let op_topn  = v(atopn)
let op_outp  = v(aoutp)
let op_outn  = v(aoutn)
let op_vcma  = v(avcma)
print op_topp op_topn op_outp op_outn op_vcma

ac dec 10 1meg 1meg
let stage_gain = mag(v(held))
print stage_gain

noise v(held) vrp dec 20 1k 100g
setplot noise2
let amp_out_uv = 1e6 * onoise_total
print amp_out_uv

noise v(sample) vip dec 20 1k 100g
setplot noise4
let sampled_uv = 1e6 * onoise_total
print sampled_uv

let input_uvrms = sqrt(sampled_uv^2 + (noise2.amp_out_uv / ac1.stage_gain)^2)
print input_uvrms
.endc
.end
