*******************************************************************************
* pins.spice
* Source impedances and loads of the macro pins
*******************************************************************************
* The deck defines the ideal sources on nodes vsup, srp, srn, scm, sip, sin,
* sclk and sspd, and the 10 uA bias source into node ibias.

*------------------------------------------------------------------------------
* References and common mode, 50 ohm and 1 nH each
*------------------------------------------------------------------------------
Rrp    srp   lrp   50
Lrp    lrp   vrefp 1n
Rrn    srn   lrn   50
Lrn    lrn   vrefn 1n
Rcm    scm   lcm   50
Lcm    lcm   vcm   1n

*------------------------------------------------------------------------------
* Inputs, speed and clock
*------------------------------------------------------------------------------
Rip    sip   vinp  500
Rin    sin   vinn  500
Rspd   sspd  speed 500
Rclk   sclk  clk   50

*------------------------------------------------------------------------------
* Bias source shunt, DOUT load
*------------------------------------------------------------------------------
Rbias  ibias 0     10Meg
Cbias  ibias 0     1p
Cdout  dout  0     20f

Xdut   vinp vinn vrefp vrefn vcm ibias clk speed dout vsup 0 jasrez
