// thr_row: the routed block of CI's first stage (specification, section 8.1): a chain of
// the central cells' inverter, thr_inv_x1, placed in rows with the library's tap and fillers,
// routed and signed off before any other cell is built (block/thr_row.spec.tcl).
module thr_row (
`ifdef USE_POWER_PINS
    inout VDD,
    inout VSS,
`endif
    input  in,
    output out
);
    wire n1, n2, n3, n4, n5, n6, n7, n8, n9;
    thr_inv_x1 u1 (
`ifdef USE_POWER_PINS
        .VDD(VDD), .VSS(VSS),
`endif
        .A(in), .Y(n1)
    );
    thr_inv_x1 u2 (
`ifdef USE_POWER_PINS
        .VDD(VDD), .VSS(VSS),
`endif
        .A(n1), .Y(n2)
    );
    thr_inv_x1 u3 (
`ifdef USE_POWER_PINS
        .VDD(VDD), .VSS(VSS),
`endif
        .A(n2), .Y(n3)
    );
    thr_inv_x1 u4 (
`ifdef USE_POWER_PINS
        .VDD(VDD), .VSS(VSS),
`endif
        .A(n3), .Y(n4)
    );
    thr_inv_x1 u5 (
`ifdef USE_POWER_PINS
        .VDD(VDD), .VSS(VSS),
`endif
        .A(n4), .Y(n5)
    );
    thr_inv_x1 u6 (
`ifdef USE_POWER_PINS
        .VDD(VDD), .VSS(VSS),
`endif
        .A(n5), .Y(n6)
    );
    thr_inv_x1 u7 (
`ifdef USE_POWER_PINS
        .VDD(VDD), .VSS(VSS),
`endif
        .A(n6), .Y(n7)
    );
    thr_inv_x1 u8 (
`ifdef USE_POWER_PINS
        .VDD(VDD), .VSS(VSS),
`endif
        .A(n7), .Y(n8)
    );
    thr_inv_x1 u9 (
`ifdef USE_POWER_PINS
        .VDD(VDD), .VSS(VSS),
`endif
        .A(n8), .Y(n9)
    );
    thr_inv_x1 u10 (
`ifdef USE_POWER_PINS
        .VDD(VDD), .VSS(VSS),
`endif
        .A(n9), .Y(out)
    );
endmodule
