// The routed-block case of issue #2 (item l): a chain of four inverters from port a to port y,
// and two inverters side by side (b -> yb, c -> yc). Behavioural on purpose: yosys maps each
// $_NOT_ to the library's inv_1 by techmap. (* keep *) stops the chain folding to a wire.
module inv_block (
    input  wire a,
    input  wire b,
    input  wire c,
    output wire y,
    output wire yb,
    output wire yc
);
    (* keep *) wire n1, n2, n3;
    assign n1 = ~a;
    assign n2 = ~n1;
    assign n3 = ~n2;
    assign y  = ~n3;
    assign yb = ~b;
    assign yc = ~c;
endmodule
