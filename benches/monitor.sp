duty-cycle monitor, one comparison a transient
.include setup.spice

vsupply vdd 0 {vdd}
vmeter vdd vdd_monitor 0

* bias block with en high, its other outputs into diode loads
xbias vdd ipump idtc imon_out vdd 0 bias
vimon imon_out imon 0
xpumpdiode ipump ipump 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 mult=1 m=1
xdtcdiode idtc idtc 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 mult=1 m=1
cw_imon imon 0 20f

* clock of known duty: a pulse generator with 100 ps edges through 50 ohm and two kit inverters, with the
* wire of clk_out. Its width sets the duty, so clk has the same edges at every duty.
vclock clock_source 0 pulse(0 {vdd} 0 {clock_edge} {clock_edge} {clock_width} {1/clock_frequency})
rclock clock_source clock_in 50
xclock_first clock_in 0 0 vdd vdd clock_mid sky130_fd_sc_hd__inv_2
xclock clock_mid 0 0 vdd vdd clk sky130_fd_sc_hd__inv_8
cw_clk clk 0 15f

* en, start and swap through kit inverters, each source holding the inverse of its signal; the DAC
* bits, which stand still through a comparison, through 2 kohm, about an inv_1's output resistance
ven en_in 0 dc 0
vstart start_in 0 dc 0
vswap swap_in 0 dc {vdd}
xen en_in 0 0 vdd vdd en sky130_fd_sc_hd__inv_1
xstart start_in 0 0 vdd vdd start sky130_fd_sc_hd__inv_1
xswap swap_in 0 0 vdd vdd swap sky130_fd_sc_hd__inv_1
vdac0 dac0_in 0 dc 0
vdac1 dac1_in 0 dc 0
vdac2 dac2_in 0 dc 0
vdac3 dac3_in 0 dc 0
vdac4 dac4_in 0 dc 0
vdac5 dac5_in 0 dc 0
rdac0 dac0_in dac0 2k
rdac1 dac1_in dac1 2k
rdac2 dac2_in dac2 2k
rdac3 dac3_in dac3 2k
rdac4 dac4_in dac4 2k
rdac5 dac5_in dac5 2k

xmonitor clk en swap dac0 dac1 dac2 dac3 dac4 dac5 start cmp imon vdd_monitor 0 monitor

* forced time points while the latch regenerates: the transient's own step control spans the decision
* at this tolerance and can settle the latch the wrong way, so each comparison places breakpoints here
vgrid grid 0 dc 0
rgrid grid 0 1k

* the logic's input cell on cmp
xcmpload cmp 0 0 vdd vdd cmp_load sky130_fd_sc_hd__inv_1

* chgtol=1e-15: at the default 10 fC the step control let the integrators' difference stray by up to
* 8 mV from a trtol=1, reltol=1e-4 run, while one DAC code is 4 mV. Device bypass stays off: with it an
* operating point can end away from a solution.
.option method=trap reltol=1e-3 chgtol=1e-15 klu bypass=0
.end
