`timescale 1ns / 1ps

module germ_seq_reset_tb;

    logic       tck;
    logic       tdi;
    logic       en;
    logic [3:0] g;
    wire  [3:0] code;
    wire  [1:0] sel;

    germ_seq dut (.tck(tck), .tdi(tdi), .en(en), .g(g), .code(code), .sel(sel));

    // one flag for each output bit that was ever X or Z
    logic [5:0] unknown = '0;

    task automatic check(input string when);
        logic [5:0] outputs;

        outputs = {sel, code};
        for (int i = 0; i < 6; i++)
            if ($isunknown(outputs[i]))
                unknown[i] = 1'b1;
        if ($isunknown(outputs))
            $display("unknown output %s: code %b sel %b", when, code, sel);
    endtask

    // every input starts unknown, as at power-up, and en then falls at 1 ns
    initial begin
        #1;
        en = 1'b0;
        tck = 1'b0;
        tdi = 1'b0;
        g = 4'b1010;
        #5 check("with en low");

        g = 4'b0101;
        #5 check("after g changed in reset");

        en = 1'b1;
        #5 check("after en rose with tck stopped");

        tck = 1'b1;
        #5 tck = 1'b0;
        #5 check("after one tck edge");

        tck = 1'b1;
        #5 tck = 1'b0;
        #5 check("after two tck edges");

        g = 4'b0011;
        #5 check("after g changed out of reset");

        $display("reset_unknowns = %0d", $countones(unknown));
        $finish;
    end

endmodule
