* nodes: total capacitance per side of each integrating node at the nominal code
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=1.2
.param vcm={0.66*vdd}
.include ../benches/cells.inc
.include ../benches/levels.inc

* Each node is built as in lpf_biquad and lpf_replica, with every cell input
* that does not sit on the node held at VCM and every cell output that does not
* drive the node tied to VCM, so no loop closes through another node. A
* differential AC current of 1 A then sees the node's capacitance and the
* damping cell's conductance alone: C per side = 2 Im(I/V) / w.

vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 {vcm}

* NOMINAL CODE
vb4 b4 0 {vdd*(floor(nominal_code/16)-2*floor(nominal_code/32))}
vb3 b3 0 {vdd*(floor(nominal_code/8)-2*floor(nominal_code/16))}
vb2 b2 0 {vdd*(floor(nominal_code/4)-2*floor(nominal_code/8))}
vb1 b1 0 {vdd*(floor(nominal_code/2)-2*floor(nominal_code/4))}
vb0 b0 0 {vdd*(nominal_code-2*floor(nominal_code/2))}

* NODE X OF SECTION A: input, feedback and damping outputs; damping and forward inputs
.subckt xnode VDD VSS VCM XP XN B4 B3 B2 B1 B0 cx={ax_share} parx={ax_par}
ii1 VDD i1 10u
ii2 VDD i2 10u
ii3 VDD i3 10u
ii4 VDD i4 10u
xin   VDD VSS VCM VCM XP XN VCM i1 lpf_gm
xfb   VDD VSS VCM VCM XP XN VCM i2 lpf_gm
xdamp VDD VSS XN XP XP XN VCM i3 lpf_gm
xfwd  VDD VSS XP XN VCM VCM VCM i4 lpf_gm
xbxp VSS XP B4 B3 B2 B1 B0 lpf_capbank cnode={cx} cfix={bank_fixed*cx-parx} lsb_share={bank_lsb}
xbxn VSS XN B4 B3 B2 B1 B0 lpf_capbank cnode={cx} cfix={bank_fixed*cx-parx} lsb_share={bank_lsb}
.ends xnode

* NODE Y: forward output; feedback input and the next stage's input
.subckt ynode VDD VSS VCM YP YN B4 B3 B2 B1 B0 cy={ay_share} pary={ay_par}
ii1 VDD i1 10u
ii2 VDD i2 10u
ii3 VDD i3 10u
xfwd  VDD VSS VCM VCM YP YN VCM i1 lpf_gm
xfb   VDD VSS YN YP VCM VCM VCM i2 lpf_gm
xnext VDD VSS YP YN VCM VCM VCM i3 lpf_gm
xbyp VSS YP B4 B3 B2 B1 B0 lpf_capbank cnode={cy} cfix={bank_fixed*cy-pary} lsb_share={bank_lsb}
xbyn VSS YN B4 B3 B2 B1 B0 lpf_capbank cnode={cy} cfix={bank_fixed*cy-pary} lsb_share={bank_lsb}
.ends ynode

* NODE Y OF SECTION B: forward output and feedback input; the output load is outside
.subckt ylast VDD VSS VCM YP YN B4 B3 B2 B1 B0 cy={by_share} pary={by_par}
ii1 VDD i1 10u
ii2 VDD i2 10u
xfwd  VDD VSS VCM VCM YP YN VCM i1 lpf_gm
xfb   VDD VSS YN YP VCM VCM VCM i2 lpf_gm
xbyp VSS YP B4 B3 B2 B1 B0 lpf_capbank cnode={cy} cfix={bank_fixed*cy-pary} lsb_share={bank_lsb}
xbyn VSS YN B4 B3 B2 B1 B0 lpf_capbank cnode={cy} cfix={bank_fixed*cy-pary} lsb_share={bank_lsb}
.ends ylast


xax vdd vss vcm axp axn b4 b3 b2 b1 b0 xnode cx={ax_share} parx={ax_par}
xay vdd vss vcm ayp ayn b4 b3 b2 b1 b0 ynode cy={ay_share} pary={ay_par}
xbx vdd vss vcm bxp bxn b4 b3 b2 b1 b0 xnode cx={bx_share} parx={bx_par}
xby vdd vss vcm byp byn b4 b3 b2 b1 b0 ylast cy={by_share} pary={by_par}
* The output load of 0.5 pF per side, part of the share of node y of section B
cloadp byp 0 0.5p
cloadn byn 0 0.5p

* REPLICA NODE
* Window open with the step sources at VCM, as the cell and the comparator
* load the bank while it integrates. Both replicas are left untrimmed, because
* the share error below compares the node with the design before its trim.
.param untrimmed=0
iir vdd ir 10u
xrep vdd vss vcm ir vcm vcm rp rn b4 b3 b2 b1 b0 vss vdd vss lpf_replica c0={replica_c0} excess={replica_excess} par={replica_par} chop={replica_chop} trim={untrimmed}
iicmp vdd icmp 10u
xcmp vdd vss rp rn vcm vcm vss q vcm vss vdd icmp lpf_strongarm

* The same node with the window shut: the bank side alone, so that the
* difference is the cell side, which swaps its charge at the chop. The
* comparator stays as in the window. 1 MOhm to VCM sets the floating bank's
* DC level and adds only a real part to its admittance. With 1 GOhm the load
* gates' and switches' leakage held the bank at 0.57 V instead of VCM at tt.
iirh vdd irh 10u
xreph vdd vss vcm irh vcm vcm rhp rhn b4 b3 b2 b1 b0 vss vss vss lpf_replica c0={replica_c0} excess={replica_excess} par={replica_par} chop={replica_chop} trim={untrimmed}
iicmph vdd icmph 10u
xcmph vdd vss rhp rhn vcm vcm vss qh vcm vss vdd icmph lpf_strongarm
rhbp rhp vcm 1meg
rhbn rhn vcm 1meg

* DC PATHS
* Left open, the y nodes failed every DC method, and the operating point fell
* back to a transient one that took a minute and read up to 0.02% low. A choke
* across each pair holds the differential DC at zero, where the symmetric
* cells sit anyway, and takes 0.5 aF per side from the reading at 10 MHz.
* The comparator on the replica node still defeats the DC methods, so the
* review run keeps a transient operating point; the model bench leaves the
* comparator out.
lax axp axn 1k
lay ayp ayn 1k
lbx bxp bxn 1k
lby byp byn 1k
lrh rhp rhn 1k

* DIFFERENTIAL TEST CURRENTS
iax axn axp dc 0 ac 1
iay ayn ayp dc 0 ac 1
ibx bxn bxp dc 0 ac 1
iby byn byp dc 0 ac 1
irp rn rp dc 0 ac 1
irh rhn rhp dc 0 ac 1

.options method=gear reltol=1e-4
.csparam replica_c0_pf={replica_c0/(1+replica_excess)*1e12}
.csparam replica_chop_pf={replica_chop*1e12}
.csparam bank_share={bank_fixed+nominal_code*bank_lsb}
.csparam ax_share_pf={ax_share*1e12}
.csparam ay_share_pf={ay_share*1e12}
.csparam bx_share_pf={bx_share*1e12}
.csparam by_share_pf={by_share*1e12}
.csparam bank_lsb_share={bank_lsb}
.control
ac lin 1 10meg 10meg
let w = 2*pi*10e6
let ax_pf = 2*imag(1/v(axp,axn))/w*1e12
let ay_pf = 2*imag(1/v(ayp,ayn))/w*1e12
let bx_pf = 2*imag(1/v(bxp,bxn))/w*1e12
let by_pf = 2*imag(1/v(byp,byn))/w*1e12
let replica_pf = 2*imag(1/v(rp,rn))/w*1e12
let replica_bank_pf = 2*imag(1/v(rhp,rhn))/w*1e12
let replica_cell_side_pf = replica_pf - replica_bank_pf
print ax_pf ay_pf bx_pf by_pf replica_pf replica_bank_pf replica_cell_side_pf

* shares at the nominal code
let share = bank_share
let ax_share_err_pct = (ax_pf/(ax_share_pf*share)-1)*100
let ay_share_err_pct = (ay_pf/(ay_share_pf*share)-1)*100
let bx_share_err_pct = (bx_pf/(bx_share_pf*share)-1)*100
let by_share_err_pct = (by_pf/(by_share_pf*share)-1)*100
let replica_share_err_pct = ((replica_pf+replica_chop_pf/2)/(replica_c0_pf*(share-0.5*bank_lsb_share))-1)*100
print ax_share_err_pct ay_share_err_pct bx_share_err_pct by_share_err_pct replica_share_err_pct
.endc
.end
