module germ_seq (
    input  logic       tck,
    input  logic       tdi,
    input  logic       en,
    input  logic [3:0] g,
    output logic [3:0] code,
    output logic [1:0] sel
);

    localparam logic [1:0] NORMAL = 2'b00;
    localparam logic [1:0] SWEEP  = 2'b10;

    // reset: asserted by en low at once, released on the second tck edge after en rises
    logic [1:0] sync;
    logic       reset_n;

    always_ff @(posedge tck or negedge en)
        if (!en)
            sync <= 2'b00;
        else
            sync <= {sync[0], 1'b1};

    assign reset_n = sync[1];

    // frame receiver
    logic [2:0] left;
    logic [3:0] shift;
    logic       landing;

    assign landing = (left == 3'd1) && !(^{shift, tdi});

    always_ff @(posedge tck or negedge reset_n)
        if (!reset_n) begin
            left  <= 3'd0;
            shift <= 4'd0;
        end else if (left == 3'd0) begin
            if (tdi)
                left <= 3'd5;
        end else begin
            left  <= left - 3'd1;
            shift <= {shift[2:0], tdi};
        end

    // mode, selection and counter
    logic [1:0] mode;
    logic [1:0] selected;
    logic [3:0] count;

    always_ff @(posedge tck or negedge reset_n)
        if (!reset_n) begin
            mode     <= NORMAL;
            selected <= 2'b00;
            count    <= 4'd0;
        end else if (landing) begin
            mode     <= shift[3:2];
            selected <= shift[1:0];
            if (shift[3:2] == SWEEP)
                count <= 4'd0;
        end else if (mode == SWEEP) begin
            count <= count + 4'd1;
        end

    // outputs: sweep and hold drive the counter, normal mode leaves the mux open
    assign code = mode[1] ? count : g;
    assign sel  = (mode == NORMAL) ? 2'b00 : selected;

endmodule
