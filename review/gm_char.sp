* lpf_gm characterisation: Gm, A0, offset, noise, THD and bias point
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../build/cells/lpf_gm.spice

.param vdd=1.2
.param vcm={0.66*vdd}
.options method=gear reltol=1e-4

* SUPPLIES AND REFERENCES
vsup vdd 0 {vdd}
vref vcm 0 {vcm}

* SHORT-CIRCUIT CELL
* Outputs are held at VCM, so i(vop) is the current into OUTP.
vdds vdds 0 {vdd}
ibs 0 ibs 10u
vdif dif 0 0 sin(0 0.1 1meg)
ep inp vcm dif 0 0.5
en inn vcm dif 0 -0.5
vop op vcm 0
von on vcm 0
xdut vdds 0 inp inn op on vcm ibs lpf_gm

* OPEN-LOOP CELL
* Outputs float on 2 pF per side and the cell's own CMFB sets their common mode.
vddo vddo 0 {vdd}
ibo 0 ibo 10u
vdol dol 0 0 ac 1
eop inpo vcm dol 0 0.5
eon inno vcm dol 0 -0.5
xol vddo 0 inpo inno oo_p oo_n vcm ibo lpf_gm
cop oo_p 0 2p
con oo_n 0 2p

.control
* BIAS POINT
op
let idd_ua = -i(vddo)*1e6
let i_tail_ua = @n.xol.xmt1.nsg13_lv_nmos[ids]*1e6
let i_load_ua = abs(@n.xol.xmp1.nsg13_lv_pmos[ids])*1e6
let i_cmfb_ua = abs(@n.xol.xmc1.nsg13_lv_pmos[ids])*1e6
let i_cross_ua = @n.xol.xmxt1.nsg13_lv_nmos[ids]*1e6
let vocm_err_mv = ((v(oo_p)+v(oo_n))/2-v(vcm))*1e3
let vmarg_tail_mv = (@n.xol.xmt1.nsg13_lv_nmos[vds]-@n.xol.xmt1.nsg13_lv_nmos[vdss])*1e3
let vmarg_pair_mv = (@n.xol.xm2.nsg13_lv_nmos[vds]-@n.xol.xm2.nsg13_lv_nmos[vdss])*1e3
let vmarg_load_mv = (abs(@n.xol.xmp1.nsg13_lv_pmos[vds])-abs(@n.xol.xmp1.nsg13_lv_pmos[vdss]))*1e3
echo "idd_ua = $&idd_ua"
echo "i_tail_ua = $&i_tail_ua"
echo "i_load_ua = $&i_load_ua"
echo "i_cmfb_ua = $&i_cmfb_ua"
echo "i_cross_ua = $&i_cross_ua"
echo "vocm_err_mv = $&vocm_err_mv"
echo "vmarg_tail_mv = $&vmarg_tail_mv"
echo "vmarg_pair_mv = $&vmarg_pair_mv"
echo "vmarg_load_mv = $&vmarg_load_mv"

* GM AND OFFSET
* The offset is the input that nulls the differential short-circuit current.
dc vdif -0.2 0.2 2m
let isc = (i(vop)-i(von))/2
let gsc = deriv(isc)
meas dc gm_s find gsc at=0
meas dc vos_s find v(dif) when isc=0
let gm_us = gm_s*1e6
let vos_mv = vos_s*1e3
echo "gm_us = $&gm_us"
echo "vos_mv = $&vos_mv"

* DC GAIN
ac dec 10 10 100meg
let avd = real(v(oo_p)-v(oo_n))
meas ac a0 find avd at=10
echo "a0 = $&a0"

* INPUT-REFERRED NOISE
noise v(oo_p,oo_n) vdol lin 1 1meg 1meg
let vn_nv_rthz_1m = inoise_spectrum*1e9
echo "vn_nv_rthz_1m = $&vn_nv_rthz_1m"
noise v(oo_p,oo_n) vdol lin 1 10meg 10meg
let vn_nv_rthz_10m = inoise_spectrum*1e9
echo "vn_nv_rthz_10m = $&vn_nv_rthz_10m"

* DISTORTION
* Each harmonic of the short-circuit current is projected over two whole
* periods of a 1 MHz, 100 mV peak differential input.
tran 1n 3u 1u 1n
let isc = (i(vop)-i(von))/2
let w1 = 2*pi*1e6*time
let c1 = isc*cos(w1)
let s1 = isc*sin(w1)
let c2 = isc*cos(2*w1)
let s2 = isc*sin(2*w1)
let c3 = isc*cos(3*w1)
let s3 = isc*sin(3*w1)
let c4 = isc*cos(4*w1)
let s4 = isc*sin(4*w1)
let c5 = isc*cos(5*w1)
let s5 = isc*sin(5*w1)
meas tran ac1 integ c1 from=1u to=3u
meas tran as1 integ s1 from=1u to=3u
meas tran ac2 integ c2 from=1u to=3u
meas tran as2 integ s2 from=1u to=3u
meas tran ac3 integ c3 from=1u to=3u
meas tran as3 integ s3 from=1u to=3u
meas tran ac4 integ c4 from=1u to=3u
meas tran as4 integ s4 from=1u to=3u
meas tran ac5 integ c5 from=1u to=3u
meas tran as5 integ s5 from=1u to=3u
let h1 = sqrt(ac1^2+as1^2)
let h3 = sqrt(ac3^2+as3^2)
let hd = sqrt(ac2^2+as2^2+ac3^2+as3^2+ac4^2+as4^2+ac5^2+as5^2)
let thd_dbc = 20*log10(hd/h1)
let hd3_dbc = 20*log10(h3/h1)
let gm_1m_us = h1/1e-6/0.1*1e6
echo "gm_1m_us = $&gm_1m_us"
echo "thd_dbc = $&thd_dbc"
echo "hd3_dbc = $&hd3_dbc"
.endc
.end
