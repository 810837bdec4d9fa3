# lo_ctrl design notes

## 1 Design

lo_ctrl runs in the ref domain, apart from the edge counter, which is clocked
by div. The counter takes the window gate through two flip-flops and returns
a busy flag, also through two flip-flops. The ref side reads the 13-bit count
only after busy has fallen, and the count stays frozen until the next gate,
so the bus needs no synchronizer of its own. A missing div is seen as busy
never rising in a window, or never falling within 32 reference cycles.

## 2 Failures met

The first cut had the two faults below, and both are fixed in the RTL.

| Fault | Cause | Fix |
|---|---|---|
| inj_en and cal_done rose one cycle before code showed the last SAR decision | code and the DAC outputs are registered from the SAR register, so they lag it by one ref cycle | The sequencer passes through one extra state after the tenth decision, so code, dac_t, dac_b, cal_done and inj_en change on the same ref edge |
| The reference port could not be named ref | ref is a reserved word in SystemVerilog, and both Icarus (-g2012) and slang reject it | The port is named ref_clk. d_cosim maps ports by position, so the SPICE net keeps the name ref |
