* ==============================================================================
* supplies.inc : supply, references and clock of the whole-circuit benches
* ==============================================================================

* supply and references, each through its source impedance, ramped up from
* zero in 50 ns because the benches start from uic
vsup  vdd_src   0 pwl(0 0 50n {vdd})
rsup  vdd_src   vdd   2
vrefp vrefp_src 0 pwl(0 0 50n {vrefp})
rrefp vrefp_src vrefp 10
vrefn vrefn_src 0 pwl(0 0 50n {vrefn})
rrefn vrefn_src vrefn 10

* clock, 200 ps edges through 50 ohm
vclk  clk_src 0 pulse(0 {vdd} {0.5/fclk} 200p 200p {0.5/fclk-200p} {1/fclk})
rclk  clk_src clk 50

* unused logic inputs
vlow  low_src 0 0
rlow  low_src low 50

* corner parameters as node voltages, so that .control can read them
vpfclk par_fclk 0 {fclk}
vpvdd  par_vdd  0 {vdd}
