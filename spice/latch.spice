* ======================================================================
* latch.spice  reset-dominant phase latch and clock driver
* ======================================================================

* ----------------------------------------------------------------------
* Gate helpers
* ----------------------------------------------------------------------
* Widths come from each instance in the latch cell below, where the
* reason for every size is given.

.subckt latch_inverter A Y VDD VSS wp=1u wn=0.5u
XMP Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.3u} ad={wp*0.3u} ps={2*(wp+0.3u)} pd={2*(wp+0.3u)} ; instance width
XMN Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.3u} ad={wn*0.3u} ps={2*(wn+0.3u)} pd={2*(wn+0.3u)} ; instance width
.ends latch_inverter

.subckt latch_nand2 A B Y VDD VSS wp=1u wn=0.5u
XMPA Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.3u} ad={wp*0.3u} ps={2*(wp+0.3u)} pd={2*(wp+0.3u)} ; instance width
XMPB Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.3u} ad={wp*0.3u} ps={2*(wp+0.3u)} pd={2*(wp+0.3u)} ; instance width
XMNA Y A mid VSS sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.3u} ad={wn*0.3u} ps={2*(wn+0.3u)} pd={2*(wn+0.3u)} ; instance width
XMNB mid B VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.3u} ad={wn*0.3u} ps={2*(wn+0.3u)} pd={2*(wn+0.3u)} ; instance width
.ends latch_nand2

.subckt latch_nand3 A B C Y VDD VSS wp=1u wn=0.75u
XMPA Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.3u} ad={wp*0.3u} ps={2*(wp+0.3u)} pd={2*(wp+0.3u)} ; instance width
XMPB Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.3u} ad={wp*0.3u} ps={2*(wp+0.3u)} pd={2*(wp+0.3u)} ; instance width
XMPC Y C VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.3u} ad={wp*0.3u} ps={2*(wp+0.3u)} pd={2*(wp+0.3u)} ; instance width
XMNA Y A upper VSS sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.3u} ad={wn*0.3u} ps={2*(wn+0.3u)} pd={2*(wn+0.3u)} ; instance width
XMNB upper B lower VSS sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.3u} ad={wn*0.3u} ps={2*(wn+0.3u)} pd={2*(wn+0.3u)} ; instance width
XMNC lower C VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.3u} ad={wn*0.3u} ps={2*(wn+0.3u)} pd={2*(wn+0.3u)} ; instance width
.ends latch_nand3

.subckt latch_nor2 A B Y VDD VSS wp=2u wn=0.5u
XMPA mid A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.3u} ad={wp*0.3u} ps={2*(wp+0.3u)} pd={2*(wp+0.3u)} ; instance width
XMPB Y B mid VDD sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.3u} ad={wp*0.3u} ps={2*(wp+0.3u)} pd={2*(wp+0.3u)} ; instance width
XMNA Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.3u} ad={wn*0.3u} ps={2*(wn+0.3u)} pd={2*(wn+0.3u)} ; instance width
XMNB Y B VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.3u} ad={wn*0.3u} ps={2*(wn+0.3u)} pd={2*(wn+0.3u)} ; instance width
.ends latch_nor2

* ----------------------------------------------------------------------
* Phase latch
* ----------------------------------------------------------------------

.subckt latch VDD VSS EN BG CAH CBH RSTA RSTB CLK RUN RUNB

* Bias enables
* RUN is taken from the run state, which equals EN or CLK once settled.
* When EN falls just as phase A begins, CLK rises a few gates after the
* run state does, and a gate on CLK would let the bias enables dip.
XRUNGATE    EN          running                 idle        VDD VSS latch_nor2     wp=1u   wn=0.5u  ; minimum logic
XRUNDRIVE   idle                                RUN         VDD VSS latch_inverter wp=3u   wn=1.5u  ; 50 fF of bias enables
XRUNBDRIVE  RUN                                 RUNB        VDD VSS latch_inverter wp=3u   wn=1.5u  ; 50 fF of bias enables

* Health and fault detect
XFAULT      CAH         CBH                     no_fault    VDD VSS latch_nand2    wp=1u   wn=0.5u  ; minimum logic
XHEALTH     BG          no_fault                healthy_bar VDD VSS latch_nand2    wp=1u   wn=0.5u  ; minimum logic
XHEALTHY    healthy_bar                         healthy     VDD VSS latch_inverter wp=1u   wn=0.5u  ; minimum logic

* Run state
* running is set by EN while healthy. It is cleared when health is lost,
* or when EN is low outside phase A, so a phase A in progress ends on CAH.
XENBAR      EN                                  en_bar      VDD VSS latch_inverter wp=1u   wn=0.5u  ; minimum logic
XSTAY       en_bar      phase_b                 stay        VDD VSS latch_nand2    wp=1u   wn=0.5u  ; minimum logic
XSTART      EN          healthy                 start_bar   VDD VSS latch_nand2    wp=1u   wn=0.5u  ; minimum logic
XRUNNING    start_bar   running_bar             running     VDD VSS latch_nand2    wp=2u   wn=1.5u  ; fans out to six gates
XRUNNINGBAR running     stay        healthy     running_bar VDD VSS latch_nand3    wp=1u   wn=0.75u ; series stack of three

* Phase set inputs, active low
* A comparator sets its phase only while the other comparator is low and
* the latch is running, so a fault never passes through a phase.
XCAHBAR     CAH                                 cah_bar     VDD VSS latch_inverter wp=1u   wn=0.5u  ; minimum logic
XCBHBAR     CBH                                 cbh_bar     VDD VSS latch_inverter wp=1u   wn=0.5u  ; minimum logic
XSETA       CBH         cah_bar     running     set_a_bar   VDD VSS latch_nand3    wp=1u   wn=1u    ; fast CBH path
XSETB       CAH         cbh_bar     running     set_b_bar   VDD VSS latch_nand3    wp=1u   wn=1u    ; fast CAH path

* Prime for phase A
* Priming waits for RSTB, which rises only after running has fallen.
* Priming on running_bar alone could set phase_a while running is still
* high, which would release CA for a moment and leave a runt pulse on
* CLK.
XPRIME      running_bar RSTB                    prime_bar   VDD VSS latch_nand2    wp=1u   wn=0.5u  ; minimum logic

* Phase state
XHOLDA      set_a_bar   prime_bar   phase_b     phase_a     VDD VSS latch_nand3    wp=1.5u wn=1.5u  ; fast state flip
XHOLDB      set_b_bar   phase_a                 phase_b     VDD VSS latch_nand2    wp=1.5u wn=1u    ; fast state flip

* Reset drivers
* The two drivers are cross-coupled, so a switch is released only after
* the other reset has crossed its gate threshold. Both switches are
* closed for a few tens of picoseconds at every phase change instead.
XRSTA       phase_a     running     RSTB        RSTA        VDD VSS latch_nand3    wp=2u   wn=2u    ; 30 fF switch gate
XRSTB       phase_b     running     RSTA        RSTB        VDD VSS latch_nand3    wp=2u   wn=2u    ; 30 fF switch gate

* Clock output
XCLKDRIVE   RSTA                                CLK         VDD VSS latch_inverter wp=3u   wn=1.5u  ; buf_4 input and 20 fF wire

.ends latch
