* ======================================================================
* ota.spice  folded-cascode OTA and V-to-I devices
* ======================================================================

.subckt ota VDD VSS INP INM VR BGN PB PC RUN RUNB

* V-to-I devices
XMN      PC          OUT         VR         VSS  sg13_lv_nmos w=40u l=1u   ng=4 as=12p   ad=12p   ps=82.4u pd=82.4u  $ weak inversion at 10 uA, Vdsat near its floor
XMNS     BGN         OUT         VR         VSS  sg13_lv_nmos w=4u  l=1u   ng=1 as=1.2p  ad=1.2p  ps=8.6u  pd=8.6u   $ 1/16 of XMN in current, feeds bias-good
XCC      OUT         VSS         cap_cmim w=26u l=26u                                                                      $ 1 pF, dominant pole at OUT
XWOUT    OUT         VSS         cparasitic c=20f

* tail and input pair
XMTAIL   tail        PB          VDD        VDD  sg13_lv_pmos w=20u l=1u   ng=2 as=6p    ad=6p    ps=41.2u pd=41.2u  $ two PB units, 2 uA
XMINP    fold_left   INP         tail       tail sg13_lv_pmos w=20u l=1u   ng=2 as=6p    ad=6p    ps=41.2u pd=41.2u  $ weak inversion, own well
XMINM    fold_right  INM         tail       tail sg13_lv_pmos w=20u l=1u   ng=2 as=6p    ad=6p    ps=41.2u pd=41.2u  $ matched to XMINP

* NMOS sinks and cascodes
XMSINKL  fold_left   bias_sink   VSS        VSS  sg13_lv_nmos w=4u  l=2u   ng=2 as=1.2p  ad=1.2p  ps=9.2u  pd=9.2u   $ two bias fingers, 2 uA
XMSINKR  fold_right  bias_sink   VSS        VSS  sg13_lv_nmos w=4u  l=2u   ng=2 as=1.2p  ad=1.2p  ps=9.2u  pd=9.2u   $ matched to XMSINKL
XMCASNL  mirror      boost_left  fold_left  VSS  sg13_lv_nmos w=4u  l=2u   ng=1 as=1.2p  ad=1.2p  ps=8.6u  pd=8.6u   $ 1 uA, long for gain
XMCASNR  OUT         boost_right fold_right VSS  sg13_lv_nmos w=4u  l=2u   ng=1 as=1.2p  ad=1.2p  ps=8.6u  pd=8.6u   $ matched to XMCASNL

* The NMOS devices reach a gm/gds of only about 30 at -40 C, so a plain
* cascode stops near 60 dB. Each cascode gate is driven by a one-device
* booster that also sets the folding node at one booster Vgs.
XMBOOSTL boost_left  fold_left   VSS        VSS  sg13_lv_nmos w=2u  l=2u   ng=1 as=0.6p  ad=0.6p  ps=4.6u  pd=4.6u   $ sets folding node, about 0.3 V cold
XMBOOSTR boost_right fold_right  VSS        VSS  sg13_lv_nmos w=2u  l=2u   ng=1 as=0.6p  ad=0.6p  ps=4.6u  pd=4.6u   $ matched to XMBOOSTL
XMLOADL  boost_left  PB          VDD        VDD  sg13_lv_pmos w=5u  l=1u   ng=1 as=1.5p  ad=1.5p  ps=10.6u pd=10.6u  $ half PB unit, 0.5 uA
XMLOADR  boost_right PB          VDD        VDD  sg13_lv_pmos w=5u  l=1u   ng=1 as=1.5p  ad=1.5p  ps=10.6u pd=10.6u  $ matched to XMLOADL

* PMOS cascode mirror
XMTOPL   top_left    mirror      VDD        VDD  sg13_lv_pmos w=10u l=1u   ng=1 as=3p    ad=3p    ps=20.6u pd=20.6u  $ PB unit size, so PC fits
XMTOPR   top_right   mirror      VDD        VDD  sg13_lv_pmos w=10u l=1u   ng=1 as=3p    ad=3p    ps=20.6u pd=20.6u  $ matched to XMTOPL
XMCASPL  mirror      PC          top_left   VDD  sg13_lv_pmos w=80u l=0.5u ng=8 as=24p   ad=24p   ps=164.8u pd=164.8u $ eight PC units, low Vsg
XMCASPR  OUT         PC          top_right  VDD  sg13_lv_pmos w=80u l=0.5u ng=8 as=24p   ad=24p   ps=164.8u pd=164.8u $ matched to XMCASPL

* sink bias
XMBIAS   bias_sink   PB          VDD        VDD  sg13_lv_pmos w=10u l=1u   ng=1 as=3p    ad=3p    ps=20.6u pd=20.6u  $ PB unit, 1 uA
XMDIODE  bias_sink   bias_sink   VSS        VSS  sg13_lv_nmos w=2u  l=2u   ng=1 as=0.6p  ad=0.6p  ps=4.6u  pd=4.6u   $ one sink finger

* power down
XMOFFO   OUT         RUNB        VSS        VSS  sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u  $ long for low leakage
XMOFFS   bias_sink   RUNB        VSS        VSS  sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u  $ long for low leakage
XMOFFL   boost_left  RUNB        VSS        VSS  sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u  $ long for low leakage
XMOFFR   boost_right RUNB        VSS        VSS  sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u  $ long for low leakage
XMOFFM   mirror      RUN         VDD        VDD  sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u  $ long for low leakage

.ends ota
