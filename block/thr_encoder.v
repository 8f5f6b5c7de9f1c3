// thr_encoder: the TDC's thermometer-to-binary encoder, the synthesized block of Thrumline
// (make synth_block; specification, section 8.5: OpenROAD places and routes a block of the
// library's cells, signed off with the kit's DRC and LVS).
//
// t[0..30] are the 31 taps of the delay line as the capture flops hold them: the edge has
// passed tap i when t[i] is 1, so a clean word is a thermometer, ones from t[0] up to the
// edge and zeros above it. code is the count of taps the edge passed, 0 to 31.
//
// A capture flop that resolved late or early leaves a bubble (a 0 among the ones or a 1
// among the zeros). Each tap is first voted with its two neighbours (the majority of three),
// which removes every bubble one tap wide; below tap 0 the line counts as passed (the edge
// entered it) and above tap 30 as not passed. The voted word's 1 -> 0 transition is then
// found (h[i]: tap i passed and tap i+1 not), and the one-hot h is turned into the count
// i+1 by an OR tree per code bit. Combinational: the capture flops are outside the block.
module thr_encoder (
    input  [30:0] t,
    output [4:0]  code
);
    // the taps with the line's two ends: passed below tap 0, not passed above tap 30
    wire [32:0] te = {1'b0, t, 1'b1};

    // bubble correction: tap i voted with taps i-1 and i+1 (te[i], te[i+2] around te[i+1])
    wire [31:0] m;
    genvar i;
    generate
        for (i = 0; i < 31; i = i + 1) begin : vote
            assign m[i] = (te[i] & te[i+1]) | (te[i+1] & te[i+2]) | (te[i] & te[i+2]);
        end
    endgenerate
    assign m[31] = 1'b0;

    // the transition, one-hot: h[i] set when the edge passed tap i but not tap i+1
    wire [30:0] h = m[30:0] & ~m[31:1];

    // one-hot to binary: code bit b is the OR of every h[i] whose count i+1 has bit b set
    reg [4:0] c;
    integer k;
    always @* begin
        c = 5'd0;
        for (k = 0; k < 31; k = k + 1)
            if (h[k])
                c = c | (k + 1);
    end
    assign code = c;
endmodule
