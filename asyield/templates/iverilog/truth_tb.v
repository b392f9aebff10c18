// asyield function check: the expected outputs of ${module} for every input vector.
`timescale 1ns / 1ps
module asyield_truth_tb;
    reg [${nin_m1}:0] v;
${wires}
    ${module} dut (${connections});
    integer i;
    initial begin
        for (i = 0; i < ${nvec}; i = i + 1) begin
            v = i;
            #1;
            $$display("ASYIELD-VECTOR %0d${fmt}", i${outs});
        end
        $$finish;
    end
endmodule
