// Truth tables of the inverter, the buffer and both ties
`timescale 1ns/10ps
module tb_cells;
    reg a;
    wire y, x, hi, lo;
    integer errors = 0;

`ifdef USE_POWER_PINS
    supply1 vdd;
    supply0 vss;
    wire vbias = 1'b0;
    bu_inv1 inv (.A(a), .Y(y), .VBIAS(vbias), .VDD(vdd), .VSS(vss));
    bu_buf2 buffer (.A(a), .X(x), .VBIAS(vbias), .VDD(vdd), .VSS(vss));
    bu_tiehi high (.HI(hi), .VBIAS(vbias), .VDD(vdd), .VSS(vss));
    bu_tielo low (.LO(lo), .VBIAS(vbias), .VDD(vdd), .VSS(vss));
`else
    bu_inv1 inv (.A(a), .Y(y));
    bu_buf2 buffer (.A(a), .X(x));
    bu_tiehi high (.HI(hi));
    bu_tielo low (.LO(lo));
`endif

    task check(input [8*8-1:0] name, input got, input want);
        if (got !== want) begin
            $display("FAIL %0s: A=%b gives %b, want %b", name, a, got, want);
            errors = errors + 1;
        end
    endtask

    initial begin
        a = 1'b0;
        #1 check("bu_inv1", y, 1'b1);
        check("bu_buf2", x, 1'b0);
        check("bu_tiehi", hi, 1'b1);
        check("bu_tielo", lo, 1'b0);
        a = 1'b1;
        #1 check("bu_inv1", y, 1'b0);
        check("bu_buf2", x, 1'b1);
        check("bu_tiehi", hi, 1'b1);
        check("bu_tielo", lo, 1'b0);
        a = 1'bx;
        #1 check("bu_inv1", y, 1'bx);
        check("bu_buf2", x, 1'bx);
        if (errors) $fatal(1, "%0d mismatches", errors);
        $display("PASS 4 cells, 10 checks");
        $finish;
    end
endmodule
