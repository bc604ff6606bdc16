* eurus bench sequencer pins
* clock of clk_period with 1 ns edges, and reset released, through 50 Ohm
vclk CLKSRC 0 pulse(0 {vdd} 10n 1n 1n {clk_period/2-1n} {clk_period})
rclk CLKSRC CLK 50
vrst RSTSRC 0 {vdd}
rrst RSTSRC RST_N 50

* status pin loaded by a short line to the module controller
cready READY 0 50f
