* ======================================================================
* ota.spice  folded-cascode OTA and V-to-I devices
* ======================================================================

.subckt ota VDD VSS INP INM VR BGN PB PC RUN RUNB

* V-to-I devices
* XMNS is a series stack of twelve fingers like those of XMN, 1/96 of
* its size. It takes 0.6 to 0.9 % of I_R over code and corner and
* tracks XMN over temperature and process.
XMN      PC          OUT         VR         VSS  sg13_lv_nmos w=40u l=1u   ng=8 as=12p   ad=12p   ps=84.8u pd=84.8u  $ weak inversion at 10 uA, Vdsat near its floor
XMNS1    BGN         OUT         bgs1       VSS  sg13_lv_nmos w=5u  l=1u   ng=1 as=1.5p  ad=1.5p  ps=10.6u pd=10.6u
XMNS2    bgs1        OUT         bgs2       VSS  sg13_lv_nmos w=5u  l=1u   ng=1 as=1.5p  ad=1.5p  ps=10.6u pd=10.6u
XMNS3    bgs2        OUT         bgs3       VSS  sg13_lv_nmos w=5u  l=1u   ng=1 as=1.5p  ad=1.5p  ps=10.6u pd=10.6u
XMNS4    bgs3        OUT         bgs4       VSS  sg13_lv_nmos w=5u  l=1u   ng=1 as=1.5p  ad=1.5p  ps=10.6u pd=10.6u
XMNS5    bgs4        OUT         bgs5       VSS  sg13_lv_nmos w=5u  l=1u   ng=1 as=1.5p  ad=1.5p  ps=10.6u pd=10.6u
XMNS6    bgs5        OUT         bgs6       VSS  sg13_lv_nmos w=5u  l=1u   ng=1 as=1.5p  ad=1.5p  ps=10.6u pd=10.6u
XMNS7    bgs6        OUT         bgs7       VSS  sg13_lv_nmos w=5u  l=1u   ng=1 as=1.5p  ad=1.5p  ps=10.6u pd=10.6u
XMNS8    bgs7        OUT         bgs8       VSS  sg13_lv_nmos w=5u  l=1u   ng=1 as=1.5p  ad=1.5p  ps=10.6u pd=10.6u
XMNS9    bgs8        OUT         bgs9       VSS  sg13_lv_nmos w=5u  l=1u   ng=1 as=1.5p  ad=1.5p  ps=10.6u pd=10.6u
XMNS10   bgs9        OUT         bgs10      VSS  sg13_lv_nmos w=5u  l=1u   ng=1 as=1.5p  ad=1.5p  ps=10.6u pd=10.6u
XMNS11   bgs10       OUT         bgs11      VSS  sg13_lv_nmos w=5u  l=1u   ng=1 as=1.5p  ad=1.5p  ps=10.6u pd=10.6u
XMNS12   bgs11       OUT         VR         VSS  sg13_lv_nmos w=5u  l=1u   ng=1 as=1.5p  ad=1.5p  ps=10.6u pd=10.6u
XCC      OUT         VSS         cap_cmim w=36.5u l=36.5u                                                                  $ 2 pF, dominant pole at OUT

* tail and input pair
XMTAIL   tail        PB          VDD        VDD  sg13_lv_pmos w=40u l=1u   ng=4 as=12p   ad=12p   ps=82.4u pd=82.4u  $ four PB units, 4 uA
XMINP    fold_left   INP         tail       tail sg13_lv_pmos w=80u l=2u   ng=8 as=24p   ad=24p   ps=164.8u pd=164.8u $ area for 0.25 mV, own well
XMINM    fold_right  INM         tail       tail sg13_lv_pmos w=80u l=2u   ng=8 as=24p   ad=24p   ps=164.8u pd=164.8u $ matched to XMINP

* NMOS sinks and cascodes
XMSINKL  fold_left   bias_sink   VSS        VSS  sg13_lv_nmos w=6u  l=16u  ng=1 as=1.8p  ad=1.8p  ps=12.6u pd=12.6u  $ 3 uA, long and strong inversion for low gm x sigma(Vt)
XMSINKR  fold_right  bias_sink   VSS        VSS  sg13_lv_nmos w=6u  l=16u  ng=1 as=1.8p  ad=1.8p  ps=12.6u pd=12.6u  $ matched to XMSINKL
XMCASNL  mirror      boost_left  fold_left  VSS  sg13_lv_nmos w=4u  l=2u   ng=1 as=1.2p  ad=1.2p  ps=8.6u  pd=8.6u   $ 1 uA, long for gain
XMCASNR  OUT         boost_right fold_right VSS  sg13_lv_nmos w=4u  l=2u   ng=1 as=1.2p  ad=1.2p  ps=8.6u  pd=8.6u   $ matched to XMCASNL

* The NMOS devices reach a gm/gds of only about 30 at -40 C, so a plain
* cascode stops near 60 dB. Each cascode gate is driven by a one-device
* booster that also sets the folding node at one booster Vgs.
XMBOOSTL boost_left  fold_left   VSS        VSS  sg13_lv_nmos w=1u  l=6u   ng=1 as=0.3p  ad=0.3p  ps=2.6u  pd=2.6u   $ folding node near 0.4 V cold, room for the sink
XMBOOSTR boost_right fold_right  VSS        VSS  sg13_lv_nmos w=1u  l=6u   ng=1 as=0.3p  ad=0.3p  ps=2.6u  pd=2.6u   $ matched to XMBOOSTL
XMLOADL  boost_left  PB          VDD        VDD  sg13_lv_pmos w=5u  l=1u   ng=1 as=1.5p  ad=1.5p  ps=10.6u pd=10.6u  $ half PB unit, 0.5 uA
XMLOADR  boost_right PB          VDD        VDD  sg13_lv_pmos w=5u  l=1u   ng=1 as=1.5p  ad=1.5p  ps=10.6u pd=10.6u  $ matched to XMLOADL

* PMOS cascode mirror
XMTOPL   top_left    mirror      VDD        VDD  sg13_lv_pmos w=24u l=4u   ng=4 as=7.2p  ad=7.2p  ps=51.2u pd=51.2u  $ large area for matching, low Vsg and Vdsat at code 0
XMTOPR   top_right   mirror      VDD        VDD  sg13_lv_pmos w=24u l=4u   ng=4 as=7.2p  ad=7.2p  ps=51.2u pd=51.2u  $ matched to XMTOPL
XMCASPL  mirror      PC          top_left   VDD  sg13_lv_pmos w=160u l=0.5u ng=16 as=48p  ad=48p   ps=329.6u pd=329.6u $ sixteen PC units, low Vsg leaves room for XMTOPL
XMCASPR  OUT         PC          top_right  VDD  sg13_lv_pmos w=160u l=0.5u ng=16 as=48p  ad=48p   ps=329.6u pd=329.6u $ matched to XMCASPL

* sink bias
XMBIAS   bias_sink   PB          VDD        VDD  sg13_lv_pmos w=20u l=1u   ng=2 as=6p    ad=6p    ps=41.2u pd=41.2u  $ two PB units, 2 uA
XMDIODE  bias_sink   bias_sink   VSS        VSS  sg13_lv_nmos w=4u  l=16u  ng=1 as=1.2p  ad=1.2p  ps=8.6u  pd=8.6u   $ sink density

* power down
XMOFFO   OUT         RUNB        VSS        VSS  sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u  $ holds XMN off while stopped
XMOFFS   bias_sink   RUNB        VSS        VSS  sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u  $ turns the sinks off while stopped
XMOFFL   boost_left  RUNB        VSS        VSS  sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u  $ turns the cascodes off while stopped
XMOFFR   boost_right RUNB        VSS        VSS  sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u  $ turns the cascodes off while stopped
XMOFFM   mirror      RUN         VDD        VDD  sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u  $ turns the PMOS mirror off while stopped

.ends ota
