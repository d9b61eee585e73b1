clockgen testbench
*******************************************************************************
* clockgen.sp
* Clock generator gaps, offsets, duty, skew, edges and current
*******************************************************************************

*------------------------------------------------------------------------------
* Timing and stimulus
*------------------------------------------------------------------------------
.param period = {100n + 300n*(1-speed)}
.param edge   = 1n
.param delay  = {period/4}
.param load   = 60f

*------------------------------------------------------------------------------
* Supplies
*------------------------------------------------------------------------------
vcell   supply 0 {vdd}
vperiod span   0 {period}
vspeed  rate   0 {speed}

*------------------------------------------------------------------------------
* Clock through 50 ohm
*------------------------------------------------------------------------------
* The high time is set between the mid-supply crossings, so CLK is exactly
* 50 % duty at the pin.
vclock  source 0 pulse(0 {vdd} {delay} {edge} {edge} {period/2 - edge} {period})
rclock  source clk 50

*------------------------------------------------------------------------------
* Device under test
*------------------------------------------------------------------------------
xdut    clk phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb supply 0 clockgen

*------------------------------------------------------------------------------
* Loads: both integrator networks, comparator and detector
*------------------------------------------------------------------------------
* The networks load every phase with their own switches and carry the DAC
* gating whose timing sets the bit margin. Their summing nodes, outputs and
* inputs sit at vcm.
* The loads have a supply of their own, so idd_ua stays the clock generator's.
vrail   rail   0 {vdd}
vcm     cm     0 0.9
vrp     refp   0 1.15
vrn     refn   0 0.65
xn1     cm cm cm cm bit bitb cm cm cm cm refp refn cm
+       phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb low high rail 0 int1_network
xn2     cm cm bit bitb cm cm cm cm refp refn cm
+       phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb low high rail 0 int2_network
xdet    y2p y2n refp refn cm phi1 phi1b phi1e phi1eb phi2 phi2b rst rstb rail 0 detector
xcmp    y2p y2n phi2 bit bitb dout rail 0 comparator
cdout   dout   0 20f
* The reset gates take rst held low, as when the detector stays quiet.
vlow    low    0 0
vhigh   high   rail 0

* y2 alternates +-1 mV about vcm at each rise of phi2, so every decision is
* the slowest one the budget names and the bit toggles every cycle.
vy2p    y2p    0 pulse({0.9 + 0.5m} {0.9 - 0.5m} {delay + period/2} {edge} {edge} {period - edge} {2*period})
vy2n    y2n    0 pulse({0.9 - 0.5m} {0.9 + 0.5m} {delay + period/2} {edge} {edge} {period - edge} {2*period})

* wire (estimate, as at the top level) and CMFB switch gates of both OTAs
cphi1   phi1   0 {load}
cphi1b  phi1b  0 {load}
cphi1e  phi1e  0 {load}
cphi1eb phi1eb 0 {load}
cphi2   phi2   0 {load}
cphi2b  phi2b  0 {load}
cphi2e  phi2e  0 {load}
cphi2eb phi2eb 0 {load}

* A 50 ps maximum step reads the skew within 3 ps of a 20 ps one at half
* the cost.
.tran 10p {3.2*period} 0 50p

*------------------------------------------------------------------------------
* Measurements
*------------------------------------------------------------------------------
* Every event is the first crossing after one full period, when CLK has been
* low for a quarter period. From there, phi2 falls and phi1 rises first,
* then phi1 falls and phi2 rises. Each time is preset to -1, because a failed
* meas keeps the old value, and a figure is printed only if all its events
* were found.
.control
set num_threads=1
save v(supply) v(span) i(vcell) v(phi1) v(phi1b) v(phi1e) v(phi1eb)
+    v(phi2) v(phi2b) v(phi2e) v(phi2eb) v(xn1.low) v(xn1.lowb) v(xn1.high)
+    v(xn1.highb) v(xn2.low) v(xn2.lowb) v(xn2.high) v(xn2.highb) v(clk) v(dout)
run

let supply = v(supply)[0]
let half   = supply/2
let low    = 0.1*supply
let high   = 0.9*supply
let start  = v(span)[0]
let finish = 3*start

* mid-supply crossings
foreach name phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb
  let up_$name = -1
  let down_$name = -1
  meas tran up_$name when v($name)=$&half rise=1 from=$&start
  meas tran down_$name when v($name)=$&half fall=1 from=$&start
end
let down2_phi2 = -1
let down2_phi2e = -1
meas tran down2_phi2 when v(phi2)=$&half fall=2 from=$&start
meas tran down2_phi2e when v(phi2e)=$&half fall=2 from=$&start

* 10-90 % edges
let edge_ok = 1
let slowest = 0
foreach name phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb
  let rise10 = -1
  let rise90 = -1
  let fall90 = -1
  let fall10 = -1
  meas tran rise10 when v($name)=$&low rise=1 from=$&start
  meas tran rise90 when v($name)=$&high rise=1 from=$&rise10
  meas tran fall90 when v($name)=$&high fall=1 from=$&start
  meas tran fall10 when v($name)=$&low fall=1 from=$&fall90
  let edge_ok = edge_ok * (rise10 gt 0) * (rise90 gt 0) * (fall90 gt 0) * (fall10 gt 0)
  let slowest = (slowest + (rise90 - rise10) + abs(slowest - (rise90 - rise10)))/2
  let slowest = (slowest + (fall10 - fall90) + abs(slowest - (fall10 - fall90)))/2
end

* average supply current over two whole periods
let current = 1
meas tran current avg i(vcell) from=$&start to=$&finish

* phi2 family off to phi1 family on
let off2 = (down_phi2 + down_phi2e + abs(down_phi2 - down_phi2e))/2
let off2 = (off2 + up_phi2b + abs(off2 - up_phi2b))/2
let off2 = (off2 + up_phi2eb + abs(off2 - up_phi2eb))/2
let on1 = (up_phi1 + up_phi1e - abs(up_phi1 - up_phi1e))/2
let on1 = (on1 + down_phi1b - abs(on1 - down_phi1b))/2
let on1 = (on1 + down_phi1eb - abs(on1 - down_phi1eb))/2

* phi1 family off to phi2 family on
let off1 = (down_phi1 + down_phi1e + abs(down_phi1 - down_phi1e))/2
let off1 = (off1 + up_phi1b + abs(off1 - up_phi1b))/2
let off1 = (off1 + up_phi1eb + abs(off1 - up_phi1eb))/2
let on2 = (up_phi2 + up_phi2e - abs(up_phi2 - up_phi2e))/2
let on2 = (on2 + down_phi2b - abs(on2 - down_phi2b))/2
let on2 = (on2 + down_phi2eb - abs(on2 - down_phi2eb))/2

let gap = (on1 - off2 + on2 - off1 - abs(on1 - off2 - on2 + off1))/2

* early-to-late offsets at the falling edges
let early1 = down_phi1 - down_phi1e
let early2 = down2_phi2 - down2_phi2e
let early = (early1 + early2 - abs(early1 - early2))/2

* high time of each phase
let duty = (down_phi1 - up_phi1)/start
let width = (down_phi1e - up_phi1e)/start
let duty = (duty + width - abs(duty - width))/2
let width = (down2_phi2 - up_phi2)/start
let duty = (duty + width - abs(duty - width))/2
let width = (down2_phi2e - up_phi2e)/start
let duty = (duty + width - abs(duty - width))/2

* complement skew at both edges of every pair
let skew = 0
foreach name phi1 phi1e phi2 phi2e
  let error = abs(up_$name - down_{$name}b)
  let skew = (skew + error + abs(skew - error))/2
  let error = abs(down_$name - up_{$name}b)
  let skew = (skew + error + abs(skew - error))/2
end

* Every first crossing must fall within the period after start-up, or the
* phases are out of order and no figure from them means anything.
let crossings_ok = (down2_phi2 gt 0) * (down2_phi2e gt 0)
foreach name phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb
  let crossings_ok = crossings_ok * (up_$name gt 0) * (down_$name gt 0)
  let crossings_ok = crossings_ok * (up_$name lt 2*start) * (down_$name lt 2*start)
end

* Bit margin: from the last edge of any DAC switch gate to the fall of phi1e,
* in the cycle after start and the next, one of each bit direction. A gate
* that holds its level through a cycle has no edge there (may_fail), but
* each cycle must show one.
let margin = 1
foreach cycle 1 2
  let t_from = -1
  let t_to = -1
  meas tran t_from when v(phi2)=$&half fall=$cycle from=$&start
  meas tran t_to when v(phi1e)=$&half fall=$cycle from=$&start
  let margin_ok = (t_from gt 0) * (t_to gt t_from)
  let t_last = t_from
  let found = 0
  foreach gate xn1.low xn1.lowb xn1.high xn1.highb xn2.low xn2.lowb xn2.high xn2.highb
    let t_edge = -1
    meas tran t_edge when v($gate)=$&half cross=LAST from=$&t_from to=$&t_to
    let t_last = (t_last + t_edge + abs(t_last - t_edge))/2
    let found = found + (t_edge gt 0)
  end
  let margin_cycle = t_to - t_last
  let margin_ok = margin_ok * (found gt 0)
  if margin_ok
    if margin eq 1
      let margin = margin_cycle
    else
      let margin = (margin + margin_cycle - abs(margin - margin_cycle))/2
    end
  else
    let margin = 1
  end
end

* CLK to DOUT at the pins, both bit directions, for the decimator's input
* delay
let dout_delay = -1
foreach cycle 1 2
  let t_clock = -1
  let t_dout = -1
  meas tran t_clock when v(clk)=$&half rise=$cycle from=$&start
  meas tran t_dout when v(dout)=$&half cross=1 from=$&t_clock
  if (t_clock gt 0) * (t_dout gt t_clock)
    let delay_cycle = t_dout - t_clock
    let dout_delay = (dout_delay + delay_cycle + abs(dout_delay - delay_cycle))/2
  end
end

let gap_ns   = gap*1e9
let early_ns = early*1e9
let skew_ns  = skew*1e9
let edge_ns  = slowest*1e9
let idd_ua   = -current*1e6
if crossings_ok
  echo "gap_ns = $&gap_ns"
  echo "early_ns = $&early_ns"
  echo "duty_min = $&duty"
  echo "skew_ns = $&skew_ns"
end
if edge_ok
  echo "edge_ns = $&edge_ns"
end
if current lt 0
  echo "idd_ua = $&idd_ua"
end
if dout_delay gt 0
  let clk_to_dout_ns = dout_delay*1e9
  echo "clk_to_dout_ns = $&clk_to_dout_ns"
end
if margin lt 1
  let bit_margin_ns = margin*1e9
  echo "bit_margin_ns = $&bit_margin_ns"
end
.endc

.end
