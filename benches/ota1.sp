OTA1 testbench
*******************************************************************************
* ota1.sp
* OTA1 loop gain, phase margins, DC gain and offset
*******************************************************************************

*------------------------------------------------------------------------------
* Parameters
*------------------------------------------------------------------------------
.param fast   = {speed}
.param ibias  = {5u + 15u*fast}
.param huge   = 1e9
.param shift  = 0.3

*------------------------------------------------------------------------------
* Supplies, references and clocks
*------------------------------------------------------------------------------
vsup   vdd    0      {vdd}
vcmsrc cmsrc  0      0.9
rcm    cmsrc  cml    50
lcm    cml    vcm    1n
ccm    vcm    0      10p

* CMFB in hold: both phases low, so the refresh capacitors float
vphi1  phi1   0      0
vphi1b phi1b  0      {vdd}
vphi2  phi2   0      0
vphi2b phi2b  0      {vdd}

*------------------------------------------------------------------------------
* Integrator networks
*------------------------------------------------------------------------------
* Both use the INT1 capacitors, with each switch a kit device held on or off.
* Integrating (phi2): Cs1, Cd1 and Cg hang on the summing node through the
* top-plate gate, and the outputs carry wire only.
.subckt integrating sump sumn outp outn vcm vdd
XCip   sumn   outp   sky130_fd_pr__cap_mim_m3_1 w=50.99 l=50.99
XCin   sump   outn   sky130_fd_pr__cap_mim_m3_1 w=50.99 l=50.99
Cwsp   sump   0      20f
Cwsn   sumn   0      20f
Cwop   outp   0      30f
Cwon   outn   0      30f
Rfp    outp   sumn   {huge}
Rfn    outn   sump   {huge}
XSp    topp   sumn   vcm    vdd    branch
XSn    topn   sump   vcm    vdd    branch
.ends integrating

* Holding (phi1): Ci1 alone on the summing node, INT2 sampling on the outputs
.subckt holding sump sumn outp outn vcm vdd
XCip   sumn   outp   sky130_fd_pr__cap_mim_m3_1 w=50.99 l=50.99
XCin   sump   outn   sky130_fd_pr__cap_mim_m3_1 w=50.99 l=50.99
Cwsp   sump   0      20f
Cwsn   sumn   0      20f
Cwop   outp   0      30f
Cwon   outn   0      30f
Rfp    outp   sumn   {huge}
Rfn    outn   sump   {huge}
XHp    topp   sumn   vcm    vdd    parked
XHn    topn   sump   vcm    vdd    parked
XQp    outp   vcm    vdd    sampler
XQn    outn   vcm    vdd    sampler
.ends holding

* Cs1, Cd1 and Cg with the top plate switched to the summing node
.subckt branch top sum vcm vdd
XMsn   top    vdd    sum    0    sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMsp   top    0      sum    vdd  sky130_fd_pr__pfet_01v8     w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMvn   top    0      vcm    0    sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMvp   top    vdd    vcm    vdd  sky130_fd_pr__pfet_01v8     w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCs    top    bs     sky130_fd_pr__cap_mim_m3_1 w=17.49 l=17.49
XCd    top    bd     sky130_fd_pr__cap_mim_m3_1 w=17.25 l=17.25
XCg    top    bg     sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75
XMsbn  bs     vdd    vcm    0    sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsbp  bs     0      vcm    vdd  sky130_fd_pr__pfet_01v8     w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdbn  bd     vdd    vcm    0    sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdbp  bd     0      vcm    vdd  sky130_fd_pr__pfet_01v8     w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMgbn  bg     vdd    vcm    0    sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgbp  bg     0      vcm    vdd  sky130_fd_pr__pfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends branch

* The same branch with its top plate parked at vcm
.subckt parked top sum vcm vdd
XMsn   top    0      sum    0    sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMsp   top    vdd    sum    vdd  sky130_fd_pr__pfet_01v8     w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMvn   top    vdd    vcm    0    sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMvp   top    0      vcm    vdd  sky130_fd_pr__pfet_01v8     w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCs    top    vcm    sky130_fd_pr__cap_mim_m3_1 w=17.49 l=17.49
XCd    top    vcm    sky130_fd_pr__cap_mim_m3_1 w=17.25 l=17.25
XCg    top    vcm    sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75
.ends parked

* INT2 input branch: Cs2 through its gate, top plate at vcm
.subckt sampler out vcm vdd
XMin   out    vdd    bot    0    sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMip   out    0      bot    vdd  sky130_fd_pr__pfet_01v8     w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCs    bot    top    sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XMtn   top    vdd    vcm    0    sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtp   top    0      vcm    vdd  sky130_fd_pr__pfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends sampler

*------------------------------------------------------------------------------
* Bias and servo
*------------------------------------------------------------------------------
* One 10 Mohm shunted sink per copy, like the bias bank output
.subckt sink pin
Iib    pin    0      {ibias}
Rib    pin    0      10meg
.ends sink

* The refresh capacitors hold ctrl at ocm - vcm + vbn once settled, so each
* copy gets that level through a resistor far too large to show in AC.
.subckt servo ctrl vbn outp outn vcm
Eset   set    0      vol='(v(outp)+v(outn))/2 - v(vcm) + v(vbn)'
Rset   set    ctrl   {huge}
.ends servo

*------------------------------------------------------------------------------
* Differential loop, broken at the OTA inputs
*------------------------------------------------------------------------------
* The test voltage sits between summing node and gate, where the gate side
* has by far the higher impedance.
XIa    iba    sink
Xa     ipa ina opa ona vcm iba phi1 phi1b phi2 phi2b vdd 0 ota1
XRa    xa.ctrl xa.vbn opa ona vcm servo
XNa    spa sna opa ona vcm vdd integrating
vja1   ipa    spa    dc 0 ac 0.5
vja2   ina    sna    dc 0 ac -0.5

XIb    ibb    sink
Xb     ipb inb opb onb vcm ibb phi1 phi1b phi2 phi2b vdd 0 ota1
XRb    xb.ctrl xb.vbn opb onb vcm servo
XNb    spb snb opb onb vcm vdd holding
vjb1   ipb    spb    dc 0 ac 0.5
vjb2   inb    snb    dc 0 ac -0.5

*------------------------------------------------------------------------------
* Common-mode loop, broken at the CMFB control node
*------------------------------------------------------------------------------
* The forced copies drive ctrl with the servo level, filtered to DC, plus the
* test signal. Their outputs still see the sense capacitors tied to the driven
* node, so the loop gain flattens near -10 dB above 1 GHz instead of falling;
* the crossing is unaffected. The closed copies give the sense divider ratio.
XIc    ibc    sink
Xc     spc snc opc onc vcm ibc phi1 phi1b phi2 phi2b vdd 0 ota1
XNc    spc snc opc onc vcm vdd integrating
Esc    fsc    0      vol='(v(opc)+v(onc))/2 - v(vcm) + v(xc.vbn)'
Rsc    fsc    lsc    1
Csc    lsc    0      1e9
Ebc    bc     0      lsc    0    1
vjc    xc.ctrl bc    dc 0 ac 1

XId    ibd    sink
Xd     spd snd opd ond vcm ibd phi1 phi1b phi2 phi2b vdd 0 ota1
XRd    xd.ctrl xd.vbn opd ond vcm servo
XNd    spd snd opd ond vcm vdd integrating
ijdp   0      opd    dc 0 ac 1u
ijdn   0      ond    dc 0 ac 1u

XIe    ibe    sink
Xe     spe sne ope one vcm ibe phi1 phi1b phi2 phi2b vdd 0 ota1
XNe    spe sne ope one vcm vdd holding
Ese    fse    0      vol='(v(ope)+v(one))/2 - v(vcm) + v(xe.vbn)'
Rse    fse    lse    1
Cse    lse    0      1e9
Ebe    be     0      lse    0    1
vje    xe.ctrl be    dc 0 ac 1

XIf    ibf    sink
Xf     spf snf opf onf vcm ibf phi1 phi1b phi2 phi2b vdd 0 ota1
XRf    xf.ctrl xf.vbn opf onf vcm servo
XNf    spf snf opf onf vcm vdd holding
ijfp   0      opf    dc 0 ac 1u
ijfn   0      onf    dc 0 ac 1u

*------------------------------------------------------------------------------
* Open-loop gain and offset
*------------------------------------------------------------------------------
* Unity feedback through huge resistors sets the DC point, and 1 F couplings
* drive the inputs above a fraction of a hertz. The shifted copies hold the
* output at +0.6 V and -0.6 V differential.
vgp    gp     0      dc 0 ac 0.5
vgn    gn     0      dc 0 ac -0.5

XIg    ibg    sink
Xg     ipg ing opg ong vcm ibg phi1 phi1b phi2 phi2b vdd 0 ota1
XRg    xg.ctrl xg.vbn opg ong vcm servo
Rgp    opg    ing    {huge}
Rgn    ong    ipg    {huge}
Cgp    gp     ipg    1
Cgn    gn     ing    1

XIh    ibh    sink
Xh     iph inh oph onh vcm ibh phi1 phi1b phi2 phi2b vdd 0 ota1
XRh    xh.ctrl xh.vbn oph onh vcm servo
vhp    oph    shp    {shift}
vhn    onh    shn    {-shift}
Rhp    shp    inh    {huge}
Rhn    shn    iph    {huge}
Chp    gp     iph    1
Chn    gn     inh    1

XIk    ibk    sink
Xk     ipk ink opk onk vcm ibk phi1 phi1b phi2 phi2b vdd 0 ota1
XRk    xk.ctrl xk.vbn opk onk vcm servo
vkp    opk    skp    {-shift}
vkn    onk    skn    {shift}
Rkp    skp    ink    {huge}
Rkn    skn    ipk    {huge}
Ckp    gp     ipk    1
Ckn    gn     ink    1

.control
set num_threads=1

* Operating point
op
let offset = 1000*(v(opg) - v(ong))
* nine copies share the supply
let idd = -1e6*i(vsup)/9
echo "offset_mv = $&offset"
echo "idd_ua = $&idd"

* Loop gains
ac dec 40 100 10g
let tda = -(v(spa) - v(sna))/(v(ipa) - v(ina))
let tdb = -(v(spb) - v(snb))/(v(ipb) - v(inb))
let tca = -((v(opc) + v(onc))/(2*v(xc.ctrl))) * (2*v(xd.ctrl)/(v(opd) + v(ond)))
let tcb = -((v(ope) + v(one))/(2*v(xe.ctrl))) * (2*v(xf.ctrl)/(v(opf) + v(onf)))
let mda = db(tda)
let mdb = db(tdb)
let mca = db(tca)
let mcb = db(tcb)
let pda = 180/pi*cph(tda)
let pdb = 180/pi*cph(tdb)
let pca = 180/pi*cph(tca)
let pcb = 180/pi*cph(tcb)
let gain0 = db(v(opg) - v(ong))
let gainp = db(v(oph) - v(onh))
let gainn = db(v(opk) - v(onk))

* Crossings
* A failed measure leaves its preset value, which the checks below reject.
let fda = -1
let fdb = -1
let fca = -1
let fcb = -1
let ada = -999
let adb = -999
let aca = -999
let acb = -999
let g0 = -999
let gp = -999
let gn = -999
meas ac fda when mda=0 fall=1
meas ac fdb when mdb=0 fall=1
meas ac fca when mca=0 fall=1
meas ac fcb when mcb=0 fall=1
if fda > 0
  meas ac ada find pda at=fda
end
if fdb > 0
  meas ac adb find pdb at=fdb
end
if fca > 0
  meas ac aca find pca at=fca
end
if fcb > 0
  meas ac acb find pcb at=fcb
end
meas ac g0 find gain0 at=100
meas ac gp find gainp at=100
meas ac gn find gainn at=100

* Figures
if (fda > 0) & (fdb > 0) & (ada > -999) & (adb > -999)
  let pm2 = 180 + ada
  let pm1 = 180 + adb
  let pm = min(pm1, pm2)
  let ugb = fda/1e6
  echo "pm_dm_phi2_deg = $&pm2"
  echo "pm_dm_phi1_deg = $&pm1"
  echo "pm_dm_deg = $&pm"
  echo "ugb_mhz = $&ugb"
  let fu1 = fdb/1e6
  echo "ugb_phi1_mhz = $&fu1"
end
if (fca > 0) & (fcb > 0) & (aca > -999) & (acb > -999)
  let cm2 = 180 + aca
  let cm1 = 180 + acb
  let cm = min(cm1, cm2)
  echo "pm_cm_phi2_deg = $&cm2"
  echo "pm_cm_phi1_deg = $&cm1"
  echo "pm_cm_deg = $&cm"
end
if (g0 > -999) & (gp > -999) & (gn > -999)
  let swing = min(gp, gn)
  echo "gain_db = $&g0"
  echo "gain_swing_db = $&swing"
end
.endc
.end
