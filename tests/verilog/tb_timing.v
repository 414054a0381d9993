// Output delays of the timed models, one lone edge each way
`timescale 1ns/1ps
module tb_timing;
    reg a;
    reg armed = 0;
    realtime start;
    wire y, x;

    bu_inv1 inv (.A(a), .Y(y));
    bu_buf2 buffer (.A(a), .X(x));

    always @(y) if (armed) $display("bu_inv1 A Y %s %.4f", y ? "rise" : "fall", $realtime - start);
    always @(x) if (armed) $display("bu_buf2 A X %s %.4f", x ? "rise" : "fall", $realtime - start);

    initial begin
        a = 0;
        #5 armed = 1;
        start = $realtime;
        a = 1;
        #5 start = $realtime;
        a = 0;
        #5 $finish;
    end
endmodule
