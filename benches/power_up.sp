.param tramp=1u fclk=27e6

* supply ramp, reset released at its end
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vrst rst_src 0 pwl(0 0 {tramp} 0 {tramp+0.1n} {vdd})
rrst rst_src rst_n 50

* 27 MHz clock, 100 ps edges, through 50 ohm
* The clock starts a quarter period late, so no edge coincides with the reset release.
vclk clk_src 0 pulse(0 {vdd} {0.25/fclk} 0.1n 0.1n {0.5/fclk-0.1n} {1/fclk})
rclk clk_src clk 50

* tuner references, 50 ohm each
* They rise with the supply, as the tuner's own do. References already up on an unpowered
* chip leave its nodes to leakage, and the first operating point then needs gmin stepping.
vvcm vcm_src 0 pwl(0 0 {tramp} 0.65)
rvcm vcm_src vcm 50
vrefp refp_src 0 pwl(0 0 {tramp} 1.0)
rrefp refp_src refp 50
vrefn refn_src 0 pwl(0 0 {tramp} 0.3)
rrefn refn_src refn 50
