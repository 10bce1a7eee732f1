dac quick
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /work/main/spice/rdac.spice
.temp 27
VR vr 0 0.25
X1 vr 0 t0 t1 t2 t3 t4 t5 t6 rdac
V0 t0 0 0
V1 t1 0 0
V2 t2 0 0
V3 t3 0 0
V4 t4 0 0
V5 t5 0 0
V6 t6 0 0
.control
set num_threads=1
let i=vector(128)
let k=0
while k < 128
let bit0 = floor(k/1) - 2*floor(k/2)
alter v0 dc = bit0*1.2
let bit1 = floor(k/2) - 2*floor(k/4)
alter v1 dc = bit1*1.2
let bit2 = floor(k/4) - 2*floor(k/8)
alter v2 dc = bit2*1.2
let bit3 = floor(k/8) - 2*floor(k/16)
alter v3 dc = bit3*1.2
let bit4 = floor(k/16) - 2*floor(k/32)
alter v4 dc = bit4*1.2
let bit5 = floor(k/32) - 2*floor(k/64)
alter v5 dc = bit5*1.2
let bit6 = floor(k/64) - 2*floor(k/128)
alter v6 dc = bit6*1.2
op
let i[k] = -i(vr)
let k = k + 1
end
print i > out.txt
.endc
.end
