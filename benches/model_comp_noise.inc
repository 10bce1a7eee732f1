* ======================================================================
* model_comp_noise.inc  one comparator held at its trip point
* ======================================================================
* Needs: parameter charge (charge current, A).

VDD    vdd      0  {vdd}
VREFS  vref_src 0  0.25

* mirror input branch at 20/19 of the charge current
IRN    pcn    0     {charge*20/19}
XPN1   xn     pbn   vdd   vdd  sg13_lv_pmos w=200u l=2u   ng=20 as=60p ad=60p ps=412u pd=412u
XPN2   pbn    pcn   xn    xn   sg13_lv_pmos w=200u l=0.5u ng=20 as=60p ad=60p ps=412u pd=412u
XRBN   pbn    pcn   0     rppd w=1u l=62u b=0
XRVN   vref_src inmn 0    rppd w=1u l=76.5u b=0
XCVN   inmn   0     cap_cmim w=36.5u l=36.5u

* A very slow bench loop holds the third stage at VDD/2 for the
* operating point. Its corner lies far below 100 Hz, so it does not
* shape the noise band. The loop resistor stays at 1 MOhm because the
* input pair's gate leakage through a larger one moves the point off
* balance.
BBAL   balance 0    v = 0.25 - 1*(v(xn.third) - {vdd/2})
RBAL   balance hold 1e6 noisy=0
CBAL   hold   0     1
VNI    inpn   hold  dc 0 ac 1
XN     vdd    0     inpn  inmn outn pbn vdd  0     comp
XWN    outn   0     cparasitic c=10f
XWPN   pbn    0     cparasitic c=80f
