start check: a stand-in for the receiver's pins and its rst node, with a known release
* SETTLE falls at 35 us; lop rises at 0.01 us + k * 20 us, so the first rising LO edge after SETTLE
* is at 40.011 us. rst (node xchip.rst) starts at {rst_from} V and steps to {rst_to} V at {t_rst}.
* The test writes the path of bench/start.inc in place of START_INC.
.param t_rst = 40.02u rst_from = 3.3 rst_to = 0
vdda VDDA 0 3.3
vset SETTLE 0 pwl(0 3.3 35u 3.3 35.002u 0)
vlo lop 0 pulse(0 3.3 10n 2n 2n 10u 20u)
.subckt stand_in out
vrst rst 0 pwl(0 {rst_from} {t_rst} {rst_from} {t_rst + 2n} {rst_to})
rout rst out 1k
.ends
xchip rstpin stand_in
rpin rstpin 0 1meg

.control
tran 5n 100u
let start_at = -1
meas tran start_at when v(SETTLE)=1.65 fall=1
.include START_INC
echo "figure = 1"
.endc
.end
