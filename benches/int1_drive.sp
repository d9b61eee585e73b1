INT1 bench drive figures
*******************************************************************************
* int1_drive.sp
* Clock, bit, reset and bias drive of INT1
*******************************************************************************

.param tper  = {100n + 300n*(1 - speed)}

*------------------------------------------------------------------------------
* Supplies, clock and references
*------------------------------------------------------------------------------
vcell   supply 0 {vdd}
vperiod span   0 {tper}
vrail   rail   0 {vdd}
vcm     cm     0 0.9
vrp     refp   0 1.15
vrn     refn   0 0.65
vclock  source 0 pulse(0 {vdd} {tper/4} 1n 1n {tper/2 - 1n} {tper})
rclock  source clk 50
vlow    low    0 0
vhigh   high   rail 0

*------------------------------------------------------------------------------
* Clock generator with the loads of the modulator
*------------------------------------------------------------------------------
* The blocks that the int1 bench leaves out (INT2, detector, comparator) take
* their phases through ammeters, so the charge they draw gives their load.
* The comparator sees 50 mV that alternates 10 ns into each cycle from the
* second on, so the bit toggles every cycle after a 50 mV decision.
xclk    clk phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb supply 0 clockgen

xn1     cm cm cm cm bit bitb cm cm cm cm refp refn cm
+       phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb low high rail 0 int1_network
xn2     cm cm bit bitb cm cm cm cm refp refn cm
+       n2_phi1 n2_phi1b n2_phi1e n2_phi1eb n2_phi2 n2_phi2b n2_phi2e n2_phi2eb
+       low high rail 0 int2_network
xdet    cm cm refp refn cm dt_phi1 dt_phi1b dt_phi1e dt_phi1eb dt_phi2 dt_phi2b
+       rst rstb rail 0 detector
xcmp    cmpp cmpn cp_phi2 bit bitb dout rail 0 comparator

vn2_phi1   phi1   n2_phi1   0
vn2_phi1b  phi1b  n2_phi1b  0
vn2_phi1e  phi1e  n2_phi1e  0
vn2_phi1eb phi1eb n2_phi1eb 0
vn2_phi2   phi2   n2_phi2   0
vn2_phi2b  phi2b  n2_phi2b  0
vn2_phi2e  phi2e  n2_phi2e  0
vn2_phi2eb phi2eb n2_phi2eb 0
vdt_phi1   phi1   dt_phi1   0
vdt_phi1b  phi1b  dt_phi1b  0
vdt_phi1e  phi1e  dt_phi1e  0
vdt_phi1eb phi1eb dt_phi1eb 0
vdt_phi2   phi2   dt_phi2   0
vdt_phi2b  phi2b  dt_phi2b  0
vcp_phi2   phi2   cp_phi2   0

vcmpp   scmpp  0 pulse(0.95 0.85 {tper/4 + tper + 10n} 1n 1n {tper - 1n} {2*tper})
vcmpn   scmpn  0 pulse(0.85 0.95 {tper/4 + tper + 10n} 1n 1n {tper - 1n} {2*tper})
rcmpp   scmpp  cmpp 20k
rcmpn   scmpn  cmpn 20k

* wire (estimate, as at the top level) and CMFB switch gates of both OTAs
cphi1   phi1   0 60f
cphi1b  phi1b  0 60f
cphi1e  phi1e  0 60f
cphi1eb phi1eb 0 60f
cphi2   phi2   0 60f
cphi2b  phi2b  0 60f
cphi2e  phi2e  0 60f
cphi2eb phi2eb 0 60f
cbit    bit    0 20f
cbitb   bitb   0 20f
cdout   dout   0 20f

*------------------------------------------------------------------------------
* Output drivers into two loads
*------------------------------------------------------------------------------
* Two more clock generators and comparators drive plain capacitors. The slope
* of the 10-90 % edge against load, over 2.2, is the resistance that the int1
* bench puts behind its phase and bit sources.
xclka   clk pa1 pa1b pa1e pa1eb pa2 pa2b pa2e pa2eb supply 0 clockgen
xclkb   clk pb1 pb1b pb1e pb1eb pb2 pb2b pb2e pb2eb supply 0 clockgen
xcmpa   cmppl cmpnl pa2 bitl bitbl doutl rail 0 comparator
xcmpb   cmpph cmpnh pa2 bith bitbh douth rail 0 comparator
rcmppl  scmpp  cmppl 20k
rcmpnl  scmpn  cmpnl 20k
rcmpph  scmpp  cmpph 20k
rcmpnh  scmpn  cmpnh 20k
cpa1    pa1    0 100f
cpa1b   pa1b   0 100f
cpa1e   pa1e   0 100f
cpa1eb  pa1eb  0 100f
cpa2    pa2    0 100f
cpa2b   pa2b   0 100f
cpa2e   pa2e   0 100f
cpa2eb  pa2eb  0 100f
cpb1    pb1    0 250f
cpb1b   pb1b   0 250f
cpb1e   pb1e   0 250f
cpb1eb  pb1eb  0 250f
cpb2    pb2    0 250f
cpb2b   pb2b   0 250f
cpb2e   pb2e   0 250f
cpb2eb  pb2eb  0 250f
cbitl   bitl   0 40f
cbitbl  bitbl  0 40f
cbith   bith   0 140f
cbitbh  bitbh  0 140f
cdoutl  doutl  0 20f
cdouth  douth  0 20f

*------------------------------------------------------------------------------
* Reset drivers at 50 mV
*------------------------------------------------------------------------------
* The detector holds rst low and rstb high with these two devices.
vrsn    drsn   0 50m
vrsp    drsp   0 {vdd - 50m}
xrsn    drsn   rail 0    0    sky130_fd_pr__nfet_01v8 w=2   l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
xrsp    drsp   0    rail rail sky130_fd_pr__pfet_01v8 w=4   l=0.15 nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58

*------------------------------------------------------------------------------
* Bias bank into OTA1, and a copy into a source at the same voltage
*------------------------------------------------------------------------------
* The first bank sets the operating voltage of ib1 on the OTA1 diode. The
* second one's output source is moved to that voltage before the .ac, which
* reads the output resistance and capacitance.
vspd    sspd   0 {speed*vdd}
rspd    sspd   spd 500
ibiasa  0      ibiasa 10u
rbiasa  ibiasa 0      10Meg
cbiasa  ibiasa 0      1p
ibiasb  0      ibiasb 10u
rbiasb  ibiasb 0      10Meg
cbiasb  ibiasb 0      1p
xbiasa  ibiasa spd iba1 iba2 rail 0 bias
xbiasb  ibiasb spd ibb1 ibb2 rail 0 bias
vba2    iba2   0 0.9
vbb2    ibb2   0 0.9
vbb1    ibb1   0 dc 0.9 ac 1
xota    cm cm otap otan cm iba1 rail 0 0 rail rail 0 ota1
rotap   otap   cm 10Meg
rotan   otan   cm 10Meg

.tran 10p {4.2*tper} 0 20p

*------------------------------------------------------------------------------
* Measurements
*------------------------------------------------------------------------------
* Phase crossings are taken in the cycle after the first, from the CLK rise
* (at tper/4 + tper) or the CLK fall that starts them. The bit changes first
* in the second cycle, so its edges are taken a cycle later. Each time is
* preset to -1, because a failed meas keeps the old value.
.control
set num_threads=1

* reset drivers and bias bank
op
let supply = v(supply)
let r_rst_ohm = 50m/abs(i(vrsn))
let r_rstb_ohm = 50m/abs(i(vrsp))
let ib1_v = v(iba1)
let fast = v(sspd) gt supply/2
set fast = $&fast
echo "r_rst_ohm = $&r_rst_ohm"
echo "r_rstb_ohm = $&r_rstb_ohm"
echo "ib1_v = $&ib1_v"
alter vbb1 dc = $&ib1_v
op
let ib1_ua = abs(i(vbb1))*1e6
echo "ib1_ua = $&ib1_ua"
ac dec 1 1meg 100meg
let admittance = -i(vbb1)
let ib1_rout_mohm = 1/real(admittance[0])/1e6
let ib1_cout_ff = imag(admittance[2])/(2*pi*100e6)*1e15
echo "ib1_rout_mohm = $&ib1_rout_mohm"
echo "ib1_cout_ff = $&ib1_cout_ff"

* The phase and bit timing is the same at both speeds (to 0.01 ns), so the
* transient runs at speed 1 only.
if $fast
save v(span) v(supply) v(phi1) v(phi1b) v(phi1e) v(phi1eb) v(phi2) v(phi2b)
+    v(phi2e) v(phi2eb) v(bit) v(bitb) i(vn2_phi1) i(vn2_phi1b) i(vn2_phi1e)
+    i(vn2_phi1eb) i(vn2_phi2) i(vn2_phi2b) i(vn2_phi2e) i(vn2_phi2eb)
+    i(vdt_phi1) i(vdt_phi1b) i(vdt_phi1e) i(vdt_phi1eb) i(vdt_phi2)
+    i(vdt_phi2b) i(vcp_phi2) v(pa1) v(pa1b) v(pa1e) v(pa1eb) v(pa2) v(pa2b)
+    v(pa2e) v(pa2eb) v(pb1) v(pb1b) v(pb1e) v(pb1eb) v(pb2) v(pb2b) v(pb2e)
+    v(pb2eb) v(bitl) v(bitbl) v(bith) v(bitbh)
run
let supply = v(supply)[0]
let half   = supply/2
let low    = 0.1*supply
let high   = 0.9*supply
let period = v(span)[0]
let start  = period/4 + period
let later  = start + period
let rises  = 0
let falls  = 0

foreach name phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb
  let t_up = -1
  let t_down = -1
  let r10 = -1
  let r90 = -1
  let f90 = -1
  let f10 = -1
  meas tran t_up when v($name)=$&half rise=1 from=$&start
  meas tran t_down when v($name)=$&half fall=1 from=$&start
  meas tran r10 when v($name)=$&low rise=1 from=$&start
  meas tran r90 when v($name)=$&high rise=1 from=$&r10
  meas tran f90 when v($name)=$&high fall=1 from=$&start
  meas tran f10 when v($name)=$&low fall=1 from=$&f90
  let up = t_up - start
  let down = t_down - start
  let {$name}_up = t_up
  let rise_ns = (up - (up gt period/2)*period/2)*1e9
  let fall_ns = (down - (down gt period/2)*period/2)*1e9
  let rises = rises + (r90 - r10)/8
  let falls = falls + (f10 - f90)/8
  echo "{$name}_rise_ns = $&rise_ns"
  echo "{$name}_fall_ns = $&fall_ns"
end
let phase_rise_edge_ns = rises*1e9
let phase_fall_edge_ns = falls*1e9
echo "phase_rise_edge_ns = $&phase_rise_edge_ns"
echo "phase_fall_edge_ns = $&phase_fall_edge_ns"

* bit
let rises = 0
let falls = 0
foreach name bit bitb
  let t_up = -1
  let t_down = -1
  let r10 = -1
  let r90 = -1
  let f90 = -1
  let f10 = -1
  meas tran t_up when v($name)=$&half rise=1 from=$&later
  meas tran t_down when v($name)=$&half fall=1 from=$&later
  meas tran r10 when v($name)=$&low rise=1 from=$&later
  meas tran r90 when v($name)=$&high rise=1 from=$&r10
  meas tran f90 when v($name)=$&high fall=1 from=$&later
  meas tran f10 when v($name)=$&low fall=1 from=$&f90
  let up = t_up - later
  let down = t_down - later
  let rise_ns = (up - (up gt period)*period)*1e9
  let fall_ns = (down - (down gt period)*period)*1e9
  let rises = rises + (r90 - r10)/2
  let falls = falls + (f10 - f90)/2
  echo "{$name}_rise_ns = $&rise_ns"
  echo "{$name}_fall_ns = $&fall_ns"
end
let bit_rise_edge_ns = rises*1e9
let bit_fall_edge_ns = falls*1e9
echo "bit_rise_edge_ns = $&bit_rise_edge_ns"
echo "bit_fall_edge_ns = $&bit_fall_edge_ns"

* driver resistance from the edges into the two loads
let slope = 0
foreach name 1 1b 1e 1eb 2 2b 2e 2eb
  foreach load a b
    let r10 = -1
    let r90 = -1
    let f90 = -1
    let f10 = -1
    meas tran r10 when v(p{$load}{$name})=$&low rise=1 from=$&start
    meas tran r90 when v(p{$load}{$name})=$&high rise=1 from=$&r10
    meas tran f90 when v(p{$load}{$name})=$&high fall=1 from=$&start
    meas tran f10 when v(p{$load}{$name})=$&low fall=1 from=$&f90
    let edges_{$load} = (r90 - r10) + (f10 - f90)
  end
  let slope = slope + (edges_b - edges_a)/16/150e-15
end
let r_clock_ohm = slope/2.2
echo "r_clock_ohm = $&r_clock_ohm"
let slope = 0
foreach name bit bitb
  foreach load l h
    let r10 = -1
    let r90 = -1
    let f90 = -1
    let f10 = -1
    meas tran r10 when v({$name}{$load})=$&low rise=1 from=$&later
    meas tran r90 when v({$name}{$load})=$&high rise=1 from=$&r10
    meas tran f90 when v({$name}{$load})=$&high fall=1 from=$&later
    meas tran f10 when v({$name}{$load})=$&low fall=1 from=$&f90
    let edges_{$load} = (r90 - r10) + (f10 - f90)
  end
  let slope = slope + (edges_h - edges_l)/4/100e-15
end
let r_bit_ohm = slope/2.2
echo "r_bit_ohm = $&r_bit_ohm"

* Gate load of the left-out blocks: the charge each draws on the rising edge
* of a phase, from 2 ns before its crossing to 10 ns after
foreach name phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb
  let t_from = {$name}_up - 2e-9
  let t_to = t_from + 12e-9
  let charge = 0
  meas tran charge integ i(vn2_$name) from=$&t_from to=$&t_to
  let load_ff = charge/supply*1e15
  echo "c_int2_{$name}_ff = $&load_ff"
end
foreach name phi1 phi1b phi1e phi1eb phi2 phi2b
  let t_from = {$name}_up - 2e-9
  let t_to = t_from + 12e-9
  let charge = 0
  meas tran charge integ i(vdt_$name) from=$&t_from to=$&t_to
  let load_ff = charge/supply*1e15
  echo "c_detector_{$name}_ff = $&load_ff"
end
let t_from = phi2_up - 2e-9
let t_to = t_from + 12e-9
let charge = 0
meas tran charge integ i(vcp_phi2) from=$&t_from to=$&t_to
let c_comparator_phi2_ff = charge/supply*1e15
echo "c_comparator_phi2_ff = $&c_comparator_phi2_ff"
end
.endc

.end
