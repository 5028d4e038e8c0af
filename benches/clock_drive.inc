* Celbal clock and reset drive: a clock that runs throughout

* clock, first rising edge at 10 us
Vclk clk_src 0 PULSE(0 {vddl} 10u 5n 5n {clock/2-5n} {clock})
Rclk clk_src clk 1k

* reset released between clock edges
Vrst rst_src 0 PWL(0 0 {release} 0 {release+5n} {vddl})
Rrst rst_src rst_n 1k
