* split-output TSPC flip-flop, capture of a 1
.lib cornerMOSlv.lib mos_ss
.temp -40
.param vdd=1.08
.param wpa=0.55u
.param wp2=0.55u
.param low=2n
.param edge=20p

* build the flip-flop without reset or keepers
.subckt split_dff clk d q vdd vss wpa=0.55u wp2=0.55u
XMP1 x d vdd vdd sg13_lv_pmos w=0.55u l=0.13u
XMP2 xx clk x vdd sg13_lv_pmos w={wp2} l=0.13u
XMN1 xx d vss vss sg13_lv_nmos w=0.42u l=0.13u
XMPA y x vdd vdd sg13_lv_pmos w={wpa} l=0.13u
XMNA y clk yy vss sg13_lv_nmos w=0.42u l=0.13u
XMNB yy xx vss vss sg13_lv_nmos w=0.42u l=0.13u
XMPB z y vdd vdd sg13_lv_pmos w=0.55u l=0.13u
XMNC z clk w vss sg13_lv_nmos w=0.42u l=0.13u
XMND w yy vss vss sg13_lv_nmos w=0.42u l=0.13u
XMPQ q z vdd vdd sg13_lv_pmos w=0.55u l=0.13u
XMNQ q z vss vss sg13_lv_nmos w=0.42u l=0.13u
.ends split_dff

Vdd vdd 0 {vdd}

* capture 0 at 2 ns, then 1 after the low phase that starts at 4 ns
Vclk clk 0 pwl(0 0 2n 0 {2n+edge} {vdd} 4n {vdd} {4n+edge} 0 {4n+low} 0 {4n+low+edge} {vdd})

* raise data in the first high phase, clear of both edges
Vd d 0 pwl(0 0 3n 0 {3n+edge} {vdd})

* place the flip-flop and load Q with 1 fF
Xdut clk d q vdd 0 split_dff wpa={wpa} wp2={wp2}
Cq q 0 1f

.tran 1p {6n+low} 0 5p

* measure the low phase and the capture
.meas tran x_min min v(xdut.x) from=4n to={4n+low}
.meas tran y_end find v(xdut.y) at={4n+low}
.meas tran yy_high max v(xdut.yy) from={4n+low} to={5.9n+low}
.meas tran q_stored find v(q) at={4n+low}
.meas tran q_after find v(q) at={5.9n+low}

.end
