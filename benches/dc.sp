Jasrez DC accuracy, swing and power bench
*******************************************************************************
* dc.sp
* DC input held for 288 cycles, whole modulator on transistors
*******************************************************************************

.include $ROOT/cells/jasrez.spice

.include $ROOT/benches/pins.spice

.param tper  = {100n + 300n*(1 - speed)}

* The post script fails a run whose loop has not settled by the end of the
* lead-in, by the start-up row's criteria.
.param lead  = 32
.param cycles = {lead + 256}

* Decimator reset released on the fall of CLK in cycle 2, for six words
.param release = {tper/4 + 2.5*tper}

*------------------------------------------------------------------------------
* Sources
*------------------------------------------------------------------------------
Vdd    vsup  0 {vdd}
Vrp    srp   0 1.15
Vrn    srn   0 0.65
Vcm    scm   0 0.9
Vip    sip   0 {0.9 + 0.5*vin}
Vin    sin   0 {0.9 - 0.5*vin}
Vclk   sclk  0 pulse(0 {vdd} {tper/4} 1n 1n {tper/2 - 1n} {tper})
Vspd   sspd  0 {speed*vdd}
Vrstn  srstn 0 pwl(0 0 {release} 0 {release + 1n} {vdd})
Ibias  0     ibias 10u

*------------------------------------------------------------------------------
* Decimation filter beside the macro, RTL in Verilator
*------------------------------------------------------------------------------
Abridge    [clk srstn dout] [dclk drstn dbit] bridge
.model bridge adc_bridge in_low={vdd/2} in_high={vdd/2}

* The library is built by make (build/rtl/jasrez_decimator.so), from rtl/.
* Verilator puts the 1-bit valid before the 16-bit bus on the output vector,
* and the bus most significant bit first.
Adecimator [dclk drstn dbit]
+          [valid data15 data14 data13 data12 data11 data10 data9 data8
+           data7 data6 data5 data4 data3 data2 data1 data0] decimator
.model decimator d_cosim simulation="$ROOT/build/rtl/jasrez_decimator.so"

*------------------------------------------------------------------------------
* Bench parameters, recorded for the post script
*------------------------------------------------------------------------------
Vptper ptper 0 {tper}
Vpvin  pvin  0 {vin}
Vpvdd  pvdd  0 {vdd}
Vplead plead 0 {lead}

*------------------------------------------------------------------------------
* Run, power over the averaging window, waveforms for the post script
*------------------------------------------------------------------------------
.save v(dout) v(xdut.rst) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(vcm) v(ptper) v(pvin)
+ v(pvdd) v(plead) v(ibias) i(Vdd) i(Vrp) i(Vrn) i(Vcm)
* The sparse KLU solver: a quarter less CPU time on the whole modulator
.option klu

* A 2.5 ns maximum step at fast speed and 5 ns at slow speed: with 10 ns
* steps at slow speed the trapezoidal rule rings on idle latch nodes and
* flips the detector's latches at a clock breakpoint (design notes, section
* 2.9).
.param tmax  = {2.5n + 2.5n*(1 - speed)}
.tran {tper/40} {cycles*tper + tper/4} 0 {tmax}

.control
set num_threads=1

* Keep trtol at its default of 7. ngspice drops it to 1 for any XSPICE
* device, which doubles the run's CPU time, and the bridges only read nodes.
set xtrtol=7

* A missing library or one older than rtl/ fails the run.
shell make -q --no-print-directory -C $ROOT build/rtl/jasrez_decimator.so
if $shellstatus ne 0
  echo "Error: build/rtl/jasrez_decimator.so is missing or older than rtl/; run make build/rtl/jasrez_decimator.so"
  quit 1
end

esave drstn valid data15 data14 data13 data12 data11 data10 data9 data8
+ data7 data6 data5 data4 data3 data2 data1 data0

run

* the averaging window, after the lead-in
let start = v(plead)[0]*v(ptper)[0]
let stop = (v(plead)[0] + 256)*v(ptper)[0]
meas tran i_vdd  avg i(Vdd)   from=$&start to=$&stop
meas tran i_vrp  avg i(Vrp)   from=$&start to=$&stop
meas tran i_vrn  avg i(Vrn)   from=$&start to=$&stop
meas tran i_vcm  avg i(Vcm)   from=$&start to=$&stop
meas tran v_bias avg v(ibias) from=$&start to=$&stop

* Each source delivers -v*i; the bias input takes its pin voltage times 10 uA.
let power_mw = -1e3*(v(pvdd)[0]*i_vdd + 1.15*i_vrp + 0.65*i_vrn + 0.9*i_vcm) + 1e3*v_bias*10u
echo "power_mw = $&power_mw"

* rst at the simulator's own time points, before resampling
set wr_singlescale
set wr_vecnames
wrdata rst.txt v(xdut.rst)

linearize v(dout) v(xdut.rst) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(vcm) v(ptper) v(pvin) v(pvdd) v(plead)
wrdata waves.txt v(dout) v(xdut.rst) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(vcm) v(ptper) v(pvin) v(pvdd) v(plead)

* The decimator's release and words, at their event times. eprint, since
* eprvcd wrote a VCD that lacked most changes of the data bus.
eprint drstn valid data15 data14 data13 data12 data11 data10 data9 data8
+ data7 data6 data5 data4 data3 data2 data1 data0 > words.txt
.endc

.end
