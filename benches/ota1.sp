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
* The switched-capacitor networks come from the cells, with every phase held
* at a static level, so a change to a switch or capacitor reaches this bench.
* The huge resistors from each output to its summing node set the DC point.
* Integrating (phi2): Cs1, Cd1 and Cg on the summing node through the top-plate
* gate; INT2's input gates are open.
.subckt integrating sump sumn outp outn vcm vdd
Vrp    vrefp  0      1.15
Vrn    vrefn  0      0.65
Xnet   vcm vcm vcm vcm vdd 0 sump sumn outp outn vrefp vrefn vcm
+      0 vdd 0 vdd vdd 0 vdd 0 0 vdd vdd 0 int1_network
Xload  outp outn vdd 0 vcm vcm vcm vcm vrefp vrefn vcm
+      0 vdd 0 vdd vdd 0 vdd 0 0 vdd vdd 0 int2_network
Rfp    outp   sumn   {huge}
Rfn    outn   sump   {huge}
* wire estimates, as at the top level, and from the summing nodes to the
* Ci1 array, which the drawn INT1 carries in its extracted netlist
Cwop   outp   0      30f
Cwon   outn   0      30f
Cwsp   sump   0      20f
Cwsn   sumn   0      20f
.ends integrating

* Resetting (phi2 with rst): the integrating network with Ci shorted by the
* reset gate, unity feedback
.subckt resetting sump sumn outp outn vcm vdd
Vrp    vrefp  0      1.15
Vrn    vrefn  0      0.65
Xnet   vcm vcm vcm vcm vdd 0 sump sumn outp outn vrefp vrefn vcm
+      0 vdd 0 vdd vdd 0 vdd 0 vdd 0 vdd 0 int1_network
Xload  outp outn vdd 0 vcm vcm vcm vcm vrefp vrefn vcm
+      0 vdd 0 vdd vdd 0 vdd 0 vdd 0 vdd 0 int2_network
Rfp    outp   sumn   {huge}
Rfn    outn   sump   {huge}
* wire estimates, as at the top level, and from the summing nodes to the
* Ci1 array, which the drawn INT1 carries in its extracted netlist
Cwop   outp   0      30f
Cwon   outn   0      30f
Cwsp   sump   0      20f
Cwsn   sumn   0      20f
.ends resetting

* Holding (phi1): Ci1 alone on the summing node, INT2 sampling the outputs
.subckt holding sump sumn outp outn vcm vdd
Vrp    vrefp  0      1.15
Vrn    vrefn  0      0.65
Xnet   vcm vcm vcm vcm vdd 0 sump sumn outp outn vrefp vrefn vcm
+      vdd 0 vdd 0 0 vdd 0 vdd 0 vdd vdd 0 int1_network
Xload  outp outn vdd 0 vcm vcm vcm vcm vrefp vrefn vcm
+      vdd 0 vdd 0 0 vdd 0 vdd 0 vdd vdd 0 int2_network
Rfp    outp   sumn   {huge}
Rfn    outn   sump   {huge}
* wire estimates, as at the top level, and from the summing nodes to the
* Ci1 array, which the drawn INT1 carries in its extracted netlist
Cwop   outp   0      30f
Cwon   outn   0      30f
Cwsp   sump   0      20f
Cwsn   sumn   0      20f
.ends holding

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
* The input pair's gates load the summing node, so a voltage ratio alone
* misreads the loop. Each configuration has a copy with a series voltage
* injected at the break and a copy with a current injected into the gate
* side, and the return ratio combines the two. Each copy's CMFB switches sit
* in the phase of its configuration.

* Integrating
XIa    iba    sink
Xa     ipa ina opa ona vcm iba 0 vdd vdd 0 vdd 0 ota1
XRa    xa.ctrl xa.vbn opa ona vcm servo
XNa    spa sna opa ona vcm vdd integrating
vja1   ipa    spa    dc 0 ac 0.5
vja2   ina    sna    dc 0 ac -0.5

XIi    ibi    sink
Xi     ipi ini opi oni vcm ibi 0 vdd vdd 0 vdd 0 ota1
XRi    xi.ctrl xi.vbn opi oni vcm servo
XNi    spi sni opi oni vcm vdd integrating
vxi1   ipi    spi    dc 0
vxi2   ini    sni    dc 0
ixi1   0      ipi    dc 0 ac 0.5
ixi2   0      ini    dc 0 ac -0.5

* Holding
XIb    ibb    sink
Xb     ipb inb opb onb vcm ibb vdd 0 0 vdd vdd 0 ota1
XRb    xb.ctrl xb.vbn opb onb vcm servo
XNb    spb snb opb onb vcm vdd holding
vjb1   ipb    spb    dc 0 ac 0.5
vjb2   inb    snb    dc 0 ac -0.5

XIj    ibj    sink
Xj     ipj inj opj onj vcm ibj vdd 0 0 vdd vdd 0 ota1
XRj    xj.ctrl xj.vbn opj onj vcm servo
XNj    spj snj opj onj vcm vdd holding
vxj1   ipj    spj    dc 0
vxj2   inj    snj    dc 0
ixj1   0      ipj    dc 0 ac 0.5
ixj2   0      inj    dc 0 ac -0.5

* Resetting
XIm    ibm    sink
Xm     ipm inm opm onm vcm ibm 0 vdd vdd 0 vdd 0 ota1
XRm    xm.ctrl xm.vbn opm onm vcm servo
XNm    spm snm opm onm vcm vdd resetting
vjm1   ipm    spm    dc 0 ac 0.5
vjm2   inm    snm    dc 0 ac -0.5

XIn    ibn    sink
Xn     ipn inn opn onn vcm ibn 0 vdd vdd 0 vdd 0 ota1
XRn    xn.ctrl xn.vbn opn onn vcm servo
XNn    spn snn opn onn vcm vdd resetting
vxn1   ipn    spn    dc 0
vxn2   inn    snn    dc 0
ixn1   0      ipn    dc 0 ac 0.5
ixn2   0      inn    dc 0 ac -0.5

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

XIp    ibp    sink
Xp     spp snp opp onp vcm ibp phi1 phi1b phi2 phi2b vdd 0 ota1
XNp    spp snp opp onp vcm vdd resetting
Esp    fsp    0      vol='(v(opp)+v(onp))/2 - v(vcm) + v(xp.vbn)'
Rsp    fsp    lsp    1
Csp    lsp    0      1e9
Ebp    bp     0      lsp    0    1
vjp    xp.ctrl bp    dc 0 ac 1

XIq    ibq    sink
Xq     spq snq opq onq vcm ibq phi1 phi1b phi2 phi2b vdd 0 ota1
XRq    xq.ctrl xq.vbn opq onq vcm servo
XNq    spq snq opq onq vcm vdd resetting
ijqp   0      opq    dc 0 ac 1u
ijqn   0      onq    dc 0 ac 1u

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
* fifteen copies share the supply
let idd = -1e6*i(vsup)/15
echo "offset_mv = $&offset"
echo "idd_ua = $&idd"

* Loop gains
ac dec 40 100 10g
* Middlebrook: T = (Tv Ti - 1)/(Tv + Ti + 2), with Tv the voltage ratio and
* Ti the current into the summing node over the current into the gates, out
* of the 1 A difference current injected
let tva = -(v(spa) - v(sna))/(v(ipa) - v(ina))
let tvb = -(v(spb) - v(snb))/(v(ipb) - v(inb))
let tvr = -(v(spm) - v(snm))/(v(ipm) - v(inm))
let iya = i(vxi1) - i(vxi2)
let iyb = i(vxj1) - i(vxj2)
let iyr = i(vxn1) - i(vxn2)
let tia = iya/(1 - iya)
let tib = iyb/(1 - iyb)
let tir = iyr/(1 - iyr)
let tda = (tva*tia - 1)/(tva + tia + 2)
let tdb = (tvb*tib - 1)/(tvb + tib + 2)
let tdr = (tvr*tir - 1)/(tvr + tir + 2)
let tca = -((v(opc) + v(onc))/(2*v(xc.ctrl))) * (2*v(xd.ctrl)/(v(opd) + v(ond)))
let tcb = -((v(ope) + v(one))/(2*v(xe.ctrl))) * (2*v(xf.ctrl)/(v(opf) + v(onf)))
let tcr = -((v(opp) + v(onp))/(2*v(xp.ctrl))) * (2*v(xq.ctrl)/(v(opq) + v(onq)))
let mda = db(tda)
let mdb = db(tdb)
let mdr = db(tdr)
let mca = db(tca)
let mcb = db(tcb)
let mcr = db(tcr)
let pda = 180/pi*cph(tda)
let pdb = 180/pi*cph(tdb)
let pdr = 180/pi*cph(tdr)
let pca = 180/pi*cph(tca)
let pcb = 180/pi*cph(tcb)
let pcr = 180/pi*cph(tcr)
let gain0 = db(v(opg) - v(ong))
let gainp = db(v(oph) - v(onh))
let gainn = db(v(opk) - v(onk))

* Crossings
* A failed measure leaves its preset value, which the checks below reject.
let fda = -1
let fdb = -1
let fdr = -1
let fca = -1
let fcb = -1
let fcr = -1
let ada = -999
let adb = -999
let adr = -999
let aca = -999
let acb = -999
let acr = -999
let g0 = -999
let gp = -999
let gn = -999
meas ac fda when mda=0 fall=1
meas ac fdb when mdb=0 fall=1
meas ac fdr when mdr=0 fall=1
meas ac fca when mca=0 fall=1
meas ac fcb when mcb=0 fall=1
meas ac fcr when mcr=0 fall=1
if fda > 0
  meas ac ada find pda at=fda
end
if fdb > 0
  meas ac adb find pdb at=fdb
end
if fdr > 0
  meas ac adr find pdr at=fdr
end
if fca > 0
  meas ac aca find pca at=fca
end
if fcb > 0
  meas ac acb find pcb at=fcb
end
if fcr > 0
  meas ac acr find pcr at=fcr
end
meas ac g0 find gain0 at=100
meas ac gp find gainp at=100
meas ac gn find gainn at=100

* Figures
if (fda > 0) & (fdb > 0) & (fdr > 0) & (ada > -999) & (adb > -999) & (adr > -999)
  let pm2 = 180 + ada
  let pm1 = 180 + adb
  let pmr = 180 + adr
  let pm = min(pm1, pm2)
  let pm = min(pm, pmr)
  let ugb = fda/1e6
  echo "pm_dm_phi2_deg = $&pm2"
  echo "pm_dm_phi1_deg = $&pm1"
  echo "pm_dm_reset_deg = $&pmr"
  echo "pm_dm_deg = $&pm"
  echo "ugb_mhz = $&ugb"
  let fu1 = fdb/1e6
  echo "ugb_phi1_mhz = $&fu1"
  let fur = fdr/1e6
  echo "ugb_reset_mhz = $&fur"
end
if (fca > 0) & (fcb > 0) & (fcr > 0) & (aca > -999) & (acb > -999) & (acr > -999)
  let cm2 = 180 + aca
  let cm1 = 180 + acb
  let cmr = 180 + acr
  let cm = min(cm1, cm2)
  let cm = min(cm, cmr)
  echo "pm_cm_phi2_deg = $&cm2"
  echo "pm_cm_phi1_deg = $&cm1"
  echo "pm_cm_reset_deg = $&cmr"
  echo "pm_cm_deg = $&cm"
end
if (g0 > -999) & (gp > -999) & (gn > -999)
  let swing = min(gp, gn)
  echo "gain_db = $&g0"
  echo "gain_swing_db = $&swing"
end
.endc
.end
