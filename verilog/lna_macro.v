// LNA macro pin model

`timescale 1ns / 1ps
`default_nettype none

module lna_macro (
    lg,
    src,
    drain,
    rfout,
    en1,
    st1,
    fn1,
    en2,
    st2,
    fn2,
    ibias
`ifdef USE_POWER_PINS
    ,
    vdd,
    vss
`endif
);

    // RF and bias pins, no function in this model
    inout wire lg;
    inout wire src;
    inout wire drain;
    inout wire rfout;
    inout wire ibias;

    // Mode pins
    input wire en1;
    input wire st1;
    input wire fn1;
    input wire en2;
    input wire st2;
    input wire fn2;

    // Supply
`ifdef USE_POWER_PINS
    inout wire vdd;
    inout wire vss;
    wire powered = vdd & ~vss;
`else
    wire powered = 1'b1;
`endif

    // Weak pull-downs of the fine pins, as in the macro, so an open pin reads 0
    // Icarus then reports these inputs as coerced to inout, which is expected.
    pulldown (fn1);
    pulldown (fn2);

    // Decode each branch: wholly at the output, half at the output, or dumped to VDD
    wire full1 = en1 & st1 & ~fn1;
    wire half1 = en1 & st1 & fn1;
    wire dump1 = en1 & ~st1;
    wire full2 = en2 & st2 & ~fn2;
    wire half2 = en2 & st2 & fn2;
    wire dump2 = en2 & ~st2;

    // Decode the modes, one-hot, and none without power
    // The decode has no pins on the macro, so testbenches read it by hierarchy (dut.hg_fp).
    wire hg_fp = powered & full1 & full2;
    wire fp35  = powered & (half1 & full2 | full1 & half2);
    wire fp30  = powered & half1 & half2;
    wire fp25  = powered & (half1 & dump2 | dump1 & half2);
    wire lg_fp = powered & dump1 & dump2;
    wire mg_mp = powered & (full1 & ~en2 | ~en1 & full2);
    wire mp25  = powered & (half1 & ~en2 | ~en1 & half2);
    wire lg_mp = powered & (dump1 & ~en2 | ~en1 & dump2);
    wire lg_lp = powered & ~en1 & ~en2;

    // Flag the unused codes (one branch wholly out, the other dumped) and a macro without power
    wire code_valid = hg_fp | fp35 | fp30 | fp25 | lg_fp | mg_mp | mp25 | lg_mp | lg_lp;

    // Count units on, of four, and half-units steered to RFOUT, of eight, with the fixed device's two units
    wire [2:0] units_on = {3{powered}} & (3'd2 + {2'b00, en1} + {2'b00, en2});
    wire [3:0] output_half_units = {4{powered}} & (4'd4 + {2'b00, full1, half1} + {2'b00, full2, half2});

endmodule

`default_nettype wire
