`timescale 1ns/1ps
// damlock_clkgate: clock gate (latch and AND). The latch is open while clk
// is low, so en reaches gclk only at clk's next rising edge and gclk has
// no shortened high phase from a change of en while clk is high. en comes
// from the ref domain and is not timed against clk: a change of en close to
// clk's rising edge may give one short pulse, which the gated domain
// absorbs because its reset (rst_n & en, released through two flops on
// gclk) holds every flop there until two full edges have passed. In the
// flow this is the kit's integrated clock gate cell.
module damlock_clkgate (
    input  logic clk,
    input  logic en,
    output logic gclk
);
    logic en_l;

    always_latch begin
        if (!clk) en_l = en;
    end

    assign gclk = clk & en_l;
endmodule
