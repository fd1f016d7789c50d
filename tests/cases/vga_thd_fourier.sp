* vga thd comparison input, a 1 MHz tone of 500 mVpp differential with 3rd and 5th harmonics
vin in 0 sin(0 0.05 1meg)
binp inp 0 v = 0.6 + v(in) / 2
binn inn 0 v = 0.6 - v(in) / 2
boutp outp 0 v = 0.6 + (0.25 * sin(2 * pi * 1e6 * time) + 0.0075 * sin(6 * pi * 1e6 * time) + 0.003 * sin(10 * pi * 1e6 * time)) / 2
boutn outn 0 v = 0.6 - (0.25 * sin(2 * pi * 1e6 * time) + 0.0075 * sin(6 * pi * 1e6 * time) + 0.003 * sin(10 * pi * 1e6 * time)) / 2

* edges at odd instants, so the time steps are not uniform
vclk clk 0 pulse(0 1 0 1n 1n 137n 311n)
rclk clk 0 1k

.control
set wr_singlescale
set wr_vecnames
set nfreqs=7
set fourgridsize=4096
tran 5n 12u 10u
wrdata vga_thd_fourier_wave v(outp) v(outn) v(inp) v(inn)
fourier 1meg v(outp)-v(outn) > vga_thd_fourier.txt
.endc
.end
