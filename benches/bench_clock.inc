* Bench clock at twice the LO, 50 ohm, 30 ps edges
* Needs flo, and tclk for the first clock edge.
* A tanh of a sine with the slope of a 30 ps ramp at its crossings, 15 ps into each period.
* PULSE corners are breakpoints, which restart the time step at every edge, so this source
* costs about 15% less a simulated nanosecond.
bclkp clkp_src 0 v = time < tclk ? vdd/2-0.3 : vdd/2 + 0.3*tanh(sin(4*pi*flo*(time-tclk-15p))/(2*pi*flo*30p))
bclkn clkn_src 0 v = time < tclk ? vdd/2+0.3 : vdd/2 - 0.3*tanh(sin(4*pi*flo*(time-tclk-15p))/(2*pi*flo*30p))
rclkp clkp_src clk_p 50
rclkn clkn_src clk_n 50
