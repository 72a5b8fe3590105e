receive lane, driver to demux outputs
.include header.spice
.include $CELLS
$PARENTS
.include $STDCELLS
.include lane_slave.spice
.include $ROOT/benches/channel.spice
.include $ROOT/benches/driver.spice

* supplies and reference
vsupply vdda 0 {vdd}
vlogic vddl 0 {vdd}
iref vdda iref 20u

* far-end driver and channel
$DRIVER
xchp far_p pad_p 0 channel
xchn far_n pad_n 0 channel

* enables and resets through standard-cell buffers
ven en_src 0 pulse(0 $VDD $T_ENABLE 100p 100p 1 2)
vrst rst_src 0 pulse(0 $VDD $T_ENABLE 100p 100p 1 2)
xben en_src 0 0 vddl vddl en sky130_fd_sc_hd__buf_2
xbrst rst_src 0 0 vddl vddl rst_n sky130_fd_sc_hd__buf_2

* static codes
$TIES

* slave loop logic
$LOGIC

xlane pad_p pad_n iref hi hi hi en en en rst_n
+ $PORT_CODES
+ dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 eq0 eq1 eq2 eq3 eq4 eq5 eq6 eq7 clk250 mdiv8 vdda 0 lane

.options klu $OPERATING_POINT_OPTIONS
.tran $TSTEP $TSTOP 0 $TMAX
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
$TOLERANCE
save $SAVE
run
wrdata lane.txt $SAVE
.endc
.end
