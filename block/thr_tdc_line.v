// thr_tdc_line: the TDC delay line of Thrumline. in -> 8 inverting stages -> out; tap k is
// the output of stage k (t1..t7, and out is tap 8), where a capture flop would sample it.
// The stage cell is `TDC_STAGE, defined by the flow from block/thr_tdc_line.spec.tcl (field
// stage for our line, reference.stage for the kit's): one netlist for both lines. Its ports
// are A Y VDD VSS (thr_tdc_dly, its stand-in thr_inv_x1, and the kit's sg13g2_inv_1).
// The taps are internal nets, not ports: a port would run a wire from every tap to the die
// edge, a load no capture flop beside the line puts on it, and unequal from tap to tap.
module thr_tdc_line (
`ifdef USE_POWER_PINS
    inout VDD,
    inout VSS,
`endif
    input  in,
    output out
);
    wire t1, t2, t3, t4, t5, t6, t7;
    `TDC_STAGE s1 (
`ifdef USE_POWER_PINS
        .VDD(VDD), .VSS(VSS),
`endif
        .A(in), .Y(t1)
    );
    `TDC_STAGE s2 (
`ifdef USE_POWER_PINS
        .VDD(VDD), .VSS(VSS),
`endif
        .A(t1), .Y(t2)
    );
    `TDC_STAGE s3 (
`ifdef USE_POWER_PINS
        .VDD(VDD), .VSS(VSS),
`endif
        .A(t2), .Y(t3)
    );
    `TDC_STAGE s4 (
`ifdef USE_POWER_PINS
        .VDD(VDD), .VSS(VSS),
`endif
        .A(t3), .Y(t4)
    );
    `TDC_STAGE s5 (
`ifdef USE_POWER_PINS
        .VDD(VDD), .VSS(VSS),
`endif
        .A(t4), .Y(t5)
    );
    `TDC_STAGE s6 (
`ifdef USE_POWER_PINS
        .VDD(VDD), .VSS(VSS),
`endif
        .A(t5), .Y(t6)
    );
    `TDC_STAGE s7 (
`ifdef USE_POWER_PINS
        .VDD(VDD), .VSS(VSS),
`endif
        .A(t6), .Y(t7)
    );
    `TDC_STAGE s8 (
`ifdef USE_POWER_PINS
        .VDD(VDD), .VSS(VSS),
`endif
        .A(t7), .Y(out)
    );
endmodule
