Known loop for the OTA benches' return ratio
*******************************************************************************
* return_ratio_loop.sp
* Two-stage transconductor loop with a capacitive divider and gate load
*******************************************************************************
* Each half: gate node with cin, gm1 into r1 || c1, gm2 back into ro || co,
* cf from the output to the summing node with cp. The copies a, b and m take
* the series voltage, i, j and n the current, with the bench's source names.
* T = gm1 Z1 gm2 Zo cf/(cf + cp + cin), Zo with cf in series with cp + cin.

.param gm1 = 1m
.param r1  = 10k
.param c1  = 0.1p
.param ro  = 1meg
.param co  = 1p
.param cf  = 1p
.param cp  = 0.2p
.param cin = 0.8p

.subckt half gate sum gm2=100u
Cin    gate   0      {cin}
G1     x      0      gate   0    {gm1}
R1     x      0      {r1}
C1     x      0      {c1}
G2     0      out    x      0    {gm2}
Ro     out    0      {ro}
Co     out    0      {co}
Cf     out    sum    {cf}
Cp     sum    0      {cp}
.ends half

* integrating
Xap    ipa    spa    half   gm2=100u
Xan    ina    sna    half   gm2=100u
vja1   ipa    spa    dc 0 ac 0.5
vja2   ina    sna    dc 0 ac -0.5
Xip    ipi    spi    half   gm2=100u
Xin    ini    sni    half   gm2=100u
vxi1   ipi    spi    dc 0
vxi2   ini    sni    dc 0
ixi1   0      ipi    dc 0 ac 0.5
ixi2   0      ini    dc 0 ac -0.5

* holding
Xbp    ipb    spb    half   gm2=200u
Xbn    inb    snb    half   gm2=200u
vjb1   ipb    spb    dc 0 ac 0.5
vjb2   inb    snb    dc 0 ac -0.5
Xjp    ipj    spj    half   gm2=200u
Xjn    inj    snj    half   gm2=200u
vxj1   ipj    spj    dc 0
vxj2   inj    snj    dc 0
ixj1   0      ipj    dc 0 ac 0.5
ixj2   0      inj    dc 0 ac -0.5

* resetting
Xmp    ipm    spm    half   gm2=50u
Xmn    inm    snm    half   gm2=50u
vjm1   ipm    spm    dc 0 ac 0.5
vjm2   inm    snm    dc 0 ac -0.5
Xnp    ipn    spn    half   gm2=50u
Xnn    inn    snn    half   gm2=50u
vxn1   ipn    spn    dc 0
vxn2   inn    snn    dc 0
ixn1   0      ipn    dc 0 ac 0.5
ixn2   0      inn    dc 0 ac -0.5
