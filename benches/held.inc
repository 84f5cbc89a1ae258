* Whole filter at a held code, calibration loop idle, for .op, .ac and .noise
* Parameters set by the deck: code (0 to 31).

.param vcmin={0.66*vdd}

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vss vss 0 0
vbench vbench 0 {vdd}
iref vbench iref 10u
rref vbench iref 1meg

* INPUTS, 500 ohm per side, AC in antiphase
vinp inp_s 0 dc {vcmin} ac 0.5
vinn inn_s 0 dc {vcmin} ac 0.5 180
rsp inp_s inp 500
rsn inn_s inn 500

* CONTROL LINES
* The replica's bank is held in reset and its comparator idle, as after DONE.
vc4 code4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vc3 code3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vc2 code2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vc1 code1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc0 code0 0 {vdd*(code-2*floor(code/2))}
vrsti rsti 0 {vdd}
vinteg integ 0 0
vchop chop 0 0
vstrobe strobe 0 0

* FILTER AND ITS LOAD
xdut vdd vss inp inn outp outn vcm iref code4 code3 code2 code1 code0 rsti integ chop strobe comp lpf_top
cloadp outp 0 0.5p
cloadn outn 0 0.5p
