* Monitor with reference, tester pins and the test-mode logic

* reference follows the rail up to vref, through 10k
* A smooth minimum of the source rail, because the kink of min() and a reference that follows the
* decoupled rail both stalled the time step.
Bref vref_source 0 V = v(rail) - 0.01 * ln(1 + exp((v(rail) - vref) / 0.01))
Rref vref_source vref 10k

* rail source impedance and decoupling
Rrail rail vdd 1
Crail vdd 0 1n

* tester force pin, 10k source
Rforce force_source force 10k

* tester clock and data, 1k source
* They carry no pin capacitance: they reach only the logic's input bridges, and the tail of a 1k and 1 pF edge,
* followed down to the charge tolerance, took about 3000 time points a key burst.
Rtck tck_source tck 1k
Rtdi tdi_source tdi 1k

* trim fuses, blank
* A bench blows a fuse with alter, for example alter vfuse3 dc = 1.
Vfuse4 fuse4 0 dc 0
Vfuse3 fuse3 0 dc 0
Vfuse2 fuse2 0 dc 0
Vfuse1 fuse1 0 dc 0
Vfuse0 fuse0 0 dc 0

* pad capacitance
Cpin_vref vref 0 1p
Cpin_force force 0 1p
Cnrst nrst 0 1p
Ctout tout 0 1p

* logic inputs
* Each input is read against half of VDD, as a CMOS input on that rail reads it, so that NRST
* following a collapsing rail still reads high. A fixed threshold would reset the logic on the way down.
Btck_level tck_level 0 V = v(tck) - v(vdd) / 2
Btdi_level tdi_level 0 V = v(tdi) - v(vdd) / 2
Bnrst_level nrst_level 0 V = v(nrst) - v(vdd) / 2
Bfuse4_level fuse4_level 0 V = v(fuse4) - v(vdd) / 2
Bfuse3_level fuse3_level 0 V = v(fuse3) - v(vdd) / 2
Bfuse2_level fuse2_level 0 V = v(fuse2) - v(vdd) / 2
Bfuse1_level fuse1_level 0 V = v(fuse1) - v(vdd) / 2
Bfuse0_level fuse0_level 0 V = v(fuse0) - v(vdd) / 2
Aread [tck_level tdi_level nrst_level fuse4_level fuse3_level fuse2_level fuse1_level fuse0_level]
+ [tck_bit tdi_bit nrst_bit fuse4_bit fuse3_bit fuse2_bit fuse1_bit fuse0_bit] logic_input
.model logic_input adc_bridge(in_low=0 in_high=0 rise_delay=10p fall_delay=10p)
Asupply [vdd] [powered_bit] logic_supply
.model logic_supply adc_bridge(in_low=0.4 in_high=0.4 rise_delay=10p fall_delay=10p)

* test-mode logic, whose model line is the bench's
Alogic [tck_bit tdi_bit nrst_bit powered_bit fuse4_bit fuse3_bit fuse2_bit fuse1_bit fuse0_bit]
+ [test_bit trim4_bit trim3_bit trim2_bit trim1_bit trim0_bit] fujrel_logic

* logic outputs through the kit's buffers on VDD
* An unknown output (a register not yet reset) is driven low.
Adrive [test_bit trim4_bit trim3_bit trim2_bit trim1_bit trim0_bit]
+ [test_drive trim4_drive trim3_drive trim2_drive trim1_drive trim0_drive] logic_output
.model logic_output dac_bridge(out_low=0 out_high={logic_high} out_undef=0 t_rise=100p t_fall=100p)
Xbuffer_test test_en test_drive vdd 0 sg13g2_buf_1
Xbuffer_trim4 trim4 trim4_drive vdd 0 sg13g2_buf_1
Xbuffer_trim3 trim3 trim3_drive vdd 0 sg13g2_buf_1
Xbuffer_trim2 trim2 trim2_drive vdd 0 sg13g2_buf_1
Xbuffer_trim1 trim1 trim1_drive vdd 0 sg13g2_buf_1
Xbuffer_trim0 trim0 trim0_drive vdd 0 sg13g2_buf_1

* estimated wire loads from the logic
Cw_test test_en 0 10f
Cw_trim4 trim4 0 10f
Cw_trim3 trim3 0 10f
Cw_trim2 trim2 0 10f
Cw_trim1 trim1 0 10f
Cw_trim0 trim0 0 10f

XDUT vdd 0 vref force test_en trim4 trim3 trim2 trim1 trim0 nrst tout fujrel_top
