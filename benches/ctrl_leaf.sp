cahow_ctrl extracted, wake count, power-down without clock and supply current at 32 MHz

* 32 MHz clock, 21 pulses from 10 ns, then held low
.param period=31.25n clk_delay=10n clk_pulses=21
* rst_n released once, then static
.param reset_release=20n
* en rises 0.37 of a period after a clock edge, and falls once the clock has stopped
.param en_on=177.8n en_off=690n
.param stop=705n
* current windows, four whole cycles each, in OFF and with rdy high
.param off_start=30n off_stop=170n
.param ready_start=490n ready_stop=640n

* logic supply with its ammeter, and a separate supply for the drivers and receivers. The rail
* is ideal, not the chip's supply network, because the deck measures the logic's own current.
Vdd vdd 0 {vdd}
Vlogic vdd vdd_logic 0
Vbench vbench 0 {vdd}

* clock and en through kit buffers, so that the pins see real edges and a real source
Vclk_src clk_src 0 pulse(0 {vdd} {clk_delay} 1n 1n {period/2 - 1n} {period} {clk_pulses})
Xclk_drv clk clk_src vbench 0 sg13g2_buf_2  $ a clock-tree buffer's strength, 10 to 90% in about 110 ps at tt
Ven_src en_src 0 pwl(0 0 {en_on} 0 {en_on + 1n} {vdd} {en_off} {vdd} {en_off + 1n} 0)
Xen_drv en en_src vbench 0 sg13g2_buf_1  $ an ordinary logic output of the radio
Vrst_src rst_src 0 pwl(0 0 {reset_release} 0 {reset_release + 1n} {vdd})
Xrst_drv rst_n rst_src vbench 0 sg13g2_buf_1  $ the chip's reset, low at the operating point

* trim at the default code 4, tied off as the chip's static register would hold it
Xtrim2 trim2 vbench 0 sg13g2_tiehi  $ bit 2 set
Xtrim1 trim1 vbench 0 sg13g2_tielo  $ bit 1 clear
Xtrim0 trim0 vbench 0 sg13g2_tielo  $ bit 0 clear

* control logic, as extracted, in write_cdl's port order
Xdut clk en pd pre rdy rst_n t0 t1 t2 trim0 trim1 trim2 0 vdd_logic cahow_ctrl

* the core's gates on each output with the run to them, 20 to 33 fF
Xload_pd pd 0 cap_cmim w=4.7u l=4.7u  $ 33 fF, Msw, Mb and Mb2 (11.5 um of gate), the widest load
Xload_pre pre 0 cap_cmim w=3.6u l=3.6u  $ 20 fF, Mpi and Mni (1.5 um)
Xload_t2 t2 0 cap_cmim w=4.4u l=4.4u  $ 30 fF, Mc2 and the T2 inverter (9.5 um)
Xload_t1 t1 0 cap_cmim w=4u l=4u  $ 25 fF, Mc1 and the T1 inverter (5.5 um)
Xload_t0 t0 0 cap_cmim w=3.6u l=3.6u  $ 20 fF, Mc0 and the T0 inverter (3.5 um)
Xrdy_rx rdy_b rdy vbench 0 sg13g2_inv_1  $ the radio's input gate for rdy
Xload_rdy rdy 0 cap_cmim w=3.6u l=3.6u  $ 20 fF, the run to the radio's logic

.csparam vdd={vdd} period={period} stop={stop}
.csparam off_start={off_start} off_stop={off_stop} ready_start={ready_start} ready_stop={ready_stop}

.save v(clk) v(en) v(rst_n) v(pd) v(pre) v(rdy) i(vlogic)

.control
set num_threads=1

* Cap the step at 1 ns. With no cap the step collapses at the second clock edge (timestep too
* small), and a 20 ps cap moves the currents by under 0.3% at tt for five times the run time.
tran 10p $&const.stop 0 1n

* hand the waves and windows to the post step
set wr_singlescale
set wr_vecnames
wrdata ctrl_leaf_wave.txt v(clk) v(en) v(rst_n) v(pd) v(pre) v(rdy) i(vlogic)
echo "vdd $&const.vdd" > ctrl_leaf_setup.txt
echo "period $&const.period" >> ctrl_leaf_setup.txt
echo "off_start $&const.off_start" >> ctrl_leaf_setup.txt
echo "off_stop $&const.off_stop" >> ctrl_leaf_setup.txt
echo "ready_start $&const.ready_start" >> ctrl_leaf_setup.txt
echo "ready_stop $&const.ready_stop" >> ctrl_leaf_setup.txt
echo "stop $&const.stop" >> ctrl_leaf_setup.txt
.endc
.end
