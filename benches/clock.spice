* ============================================================================
* clock.spice  100 MHz bench clock through a kit buffer
* ============================================================================

.subckt arosh_clock VDD VSS CLK params: vdd=1.8 start_ns=2
Vclock source VSS pulse(0 {vdd} {start_ns*1e-9} 0.2n 0.2n 4.8n 10n)
Rclock source clk_in 50
xclkbuf clk_in VSS VSS VDD VDD CLK sky130_fd_sc_hd__clkbuf_4
.ends arosh_clock
