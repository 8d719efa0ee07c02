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

* clock of known duty: a sine generator through 50 ohm and kit inverters, the last as strong as the
* combiner's output stage, with the wire of clk_out. The sine has no corners, so the transient needs no
* breakpoint at every edge.
vclock clock_source 0 sin({vdd/2 + clock_offset} {vdd/2} {clock_frequency} 0)
rclock clock_source clock_in 50
xclock_first clock_in 0 0 vdd vdd clock_mid sky130_fd_sc_hd__inv_4
xclock clock_mid 0 0 vdd vdd clk sky130_fd_sc_hd__inv_16
cw_clk clk 0 15f

* logic outputs through kit inverters; each source holds the inverse of its signal
ven en_in 0 dc 0
vstart start_in 0 dc 0
vswap swap_in 0 dc {vdd}
vdac0 dac0_in 0 dc {vdd}
vdac1 dac1_in 0 dc {vdd}
vdac2 dac2_in 0 dc {vdd}
vdac3 dac3_in 0 dc {vdd}
vdac4 dac4_in 0 dc {vdd}
vdac5 dac5_in 0 dc {vdd}
xen en_in 0 0 vdd vdd en sky130_fd_sc_hd__inv_1
xstart start_in 0 0 vdd vdd start sky130_fd_sc_hd__inv_1
xswap swap_in 0 0 vdd vdd swap sky130_fd_sc_hd__inv_1
xdac0 dac0_in 0 0 vdd vdd dac0 sky130_fd_sc_hd__inv_1
xdac1 dac1_in 0 0 vdd vdd dac1 sky130_fd_sc_hd__inv_1
xdac2 dac2_in 0 0 vdd vdd dac2 sky130_fd_sc_hd__inv_1
xdac3 dac3_in 0 0 vdd vdd dac3 sky130_fd_sc_hd__inv_1
xdac4 dac4_in 0 0 vdd vdd dac4 sky130_fd_sc_hd__inv_1
xdac5 dac5_in 0 0 vdd vdd dac5 sky130_fd_sc_hd__inv_1

xmonitor clk en swap dac0 dac1 dac2 dac3 dac4 dac5 start cmp imon vdd_monitor 0 monitor

* forced time points while the latch regenerates: the transient's own step control spans the decision
* at this tolerance and can settle the latch the wrong way, so each comparison places breakpoints here
vgrid grid 0 dc 0
rgrid grid 0 1k

* the logic's input cell on cmp
xcmpload cmp 0 0 vdd vdd cmp_load sky130_fd_sc_hd__inv_1

* The integrators' difference at trtol=7 agreed with a 3 ps, reltol=1e-4 run within 0.4 mV (0.05 % of
* duty), because the two nodes carry equal capacitance and every common error cancels between them.
* Device bypass stays off: with it an operating point can end away from a solution.
.option method=trap reltol=1e-3 klu bypass=0
.end
