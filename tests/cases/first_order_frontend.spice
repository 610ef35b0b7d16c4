* first_order_frontend: ideal transimpedance with one pole, gain and supply current set by bw_code
.param frontend_zt_code0=4k frontend_zt_code7=4k frontend_pole=2g frontend_sign=-1
.param frontend_current_code0=1m frontend_current_code7=1m

.subckt kp_frontend pad sig threshold code0 code1 code2 vdd vss

* code as a fraction, 0 at code 0 and 1 at code 7
Blevel level vss v = (v(code0,vss) + 2*v(code1,vss) + 4*v(code2,vss)) / (7*v(vdd,vss))

* transimpedance, then one pole
Vsense pad vss 0
Bgain gain vss v = {frontend_sign} * ({frontend_zt_code0} + ({frontend_zt_code7} - {frontend_zt_code0}) * v(level)) * i(Vsense)
Rpole gain pole 1k
Cpole pole vss {1 / (2 * 3.141592653589793 * 1k * frontend_pole)}
Bsig sig vss v = 0.9 + v(pole)

* supply draw
Bsupply vdd vss i = {frontend_current_code0} + ({frontend_current_code7} - {frontend_current_code0}) * v(level)

* nets the decks print, drawing nothing from vdd
Vthreshold threshold vss 0.9
Xcore vdd vss first_order_core
Estage_post2 vdd_stage_post2 vss vdd vss 0.5
.ends

* the gain core's stage supplies, where the decks find them
.subckt first_order_core vdd vss
Estage_tia vdd_tia vss vdd vss 0.5
Estage_post1 vdd_post1 vss vdd vss 0.5
.ends

.subckt kp_slicer inp inn clk outp outn vdd vss
Routp outp vss 1meg
Routn outn vss 1meg
.ends
