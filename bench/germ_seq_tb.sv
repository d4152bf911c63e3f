`timescale 1ns / 1ps

module germ_seq_tb;

    localparam logic [1:0] NORMAL  = 2'b00;
    localparam logic [1:0] OBSERVE = 2'b01;
    localparam logic [1:0] SWEEP   = 2'b10;
    localparam logic [1:0] HOLD    = 2'b11;

    localparam int RANDOM_ACTIONS = 6000;
    localparam int MISMATCHES_PRINTED = 10;

    logic       tck = 1'b0;
    logic       tdi = 1'b0;
    logic       en;
    logic [3:0] g = 4'd0;
    wire  [3:0] code;
    wire  [1:0] sel;

    germ_seq dut (.tck(tck), .tdi(tdi), .en(en), .g(g), .code(code), .sel(sel));

    int mismatches = 0;
    int unrun = 0;
    integer seed = 32'h5e9_0417;
    string current = "power-up";
    bit    current_unrun;

    // reference model
    bit       model_en;
    int       release_edges;
    bit       receiving;
    int       received;
    bit [4:0] frame;
    bit [1:0] model_mode;
    bit [1:0] model_sel;
    bit [3:0] counter;

    task automatic model_clear();
        release_edges = 0;
        receiving = 0;
        received = 0;
        frame = '0;
        model_mode = NORMAL;
        model_sel = 2'b00;
        counter = 4'd0;
    endtask

    task automatic model_edge(input logic data);
        bit landed;

        if (!model_en)
            return;
        if (release_edges < 2) begin
            release_edges++;
            return;
        end

        landed = 0;
        if (!receiving) begin
            receiving = (data === 1'b1);
        end else begin
            frame[4 - received] = (data === 1'b1);
            received++;
            if (received == 5) begin
                receiving = 0;
                received = 0;
                landed = ($countones(frame) % 2 == 0);
            end
        end

        if (landed) begin
            model_mode = frame[4:3];
            model_sel = frame[2:1];
            if (model_mode == SWEEP)
                counter = 4'd0;
        end else if (model_mode == SWEEP) begin
            counter = (counter == 4'd15) ? 4'd0 : counter + 4'd1;
        end
    endtask

    function automatic logic [3:0] model_code();
        return (model_mode == SWEEP || model_mode == HOLD) ? counter : g;
    endfunction

    function automatic logic [1:0] model_select();
        return (model_mode == NORMAL) ? 2'b00 : model_sel;
    endfunction

    // comparison
    task automatic check(input string phase);
        if (code !== model_code() || sel !== model_select()) begin
            mismatches++;
            if (mismatches <= MISMATCHES_PRINTED)
                $display("mismatch at %0t in %s (%s): code %b sel %b, model code %b sel %b",
                         $time, current, phase, code, sel, model_code(), model_select());
        end
    endtask

    task automatic expect_outputs(input logic [3:0] want_code, input logic [1:0] want_sel, input string what);
        if (code !== want_code || sel !== want_sel) begin
            mismatches++;
            if (mismatches <= MISMATCHES_PRINTED)
                $display("mismatch at %0t in %s (%s): code %b sel %b, expected code %b sel %b",
                         $time, current, what, code, sel, want_code, want_sel);
        end
    endtask

    task automatic start(input string name);
        current = name;
        current_unrun = 0;
    endtask

    // a case whose set-up missed its intended state tested nothing and counts as one failure
    task automatic require(input bit condition, input string what);
        if (!condition && !current_unrun) begin
            unrun++;
            current_unrun = 1;
            $display("case could not run: %s (%s)", current, what);
        end
    endtask

    // stimulus
    task automatic cycle(input logic data);
        tdi = data;
        #5 check("low phase");
        #5 tck = 1'b1;
        model_edge(data);
        #5 check("high phase");
        #2 tck = 1'b0;
        #3;
    endtask

    task automatic pause();
        #5 check("clock stopped");
        #5;
    endtask

    task automatic set_en(input logic level);
        en = level;
        model_en = level;
        if (!level)
            model_clear();
    endtask

    task automatic send_bits(input logic [5:0] bits, input int count);
        for (int i = 5; i > 5 - count; i--)
            cycle(bits[i]);
    endtask

    function automatic logic [5:0] frame_bits(input logic [1:0] mode, input logic [1:0] selection, input bit good);
        logic parity;
        parity = mode[1] ^ mode[0] ^ selection[1] ^ selection[0] ^ !good;
        return {1'b1, mode, selection, parity};
    endfunction

    task automatic send_frame(input logic [1:0] mode, input logic [1:0] selection, input bit good = 1);
        send_bits(frame_bits(mode, selection, good), 6);
    endtask

    task automatic enter(input logic [1:0] mode, input logic [1:0] selection);
        send_frame(mode, selection);
        require(model_mode == mode && model_sel == selection, "frame did not land");
    endtask

    task automatic restart();
        set_en(1'b0);
        pause();
        set_en(1'b1);
        cycle(1'b0);
        cycle(1'b0);
    endtask

    function automatic int pick(input int range);
        return $unsigned($random(seed)) % range;
    endfunction

    // directed cases
    task automatic stopped_after_reset();
        start("clock stopped in reset");
        set_en(1'b0);
        for (int value = 0; value < 16; value++) begin
            g = value;
            pause();
            expect_outputs(value, 2'b00, "code follows g");
        end
        set_en(1'b1);
        for (int value = 15; value >= 0; value -= 3) begin
            g = value;
            pause();
            expect_outputs(value, 2'b00, "en high, no edge yet");
        end
    endtask

    task automatic release_edges_ignored();
        start("start bit during release");
        set_en(1'b0);
        pause();
        set_en(1'b1);
        send_frame(OBSERVE, 2'b11);
        require(model_mode == NORMAL, "model took a frame during release");
        repeat (6) cycle(1'b0);
        enter(OBSERVE, 2'b10);
        expect_outputs(g, 2'b10, "first frame after release");
    endtask

    task automatic every_mode_and_selection();
        logic [3:0] frozen;

        start("every mode and selection");
        for (int mode = 0; mode < 4; mode++)
            for (int selection = 0; selection < 4; selection++) begin
                enter(mode, selection);
                frozen = code;
                for (int step = 1; step <= 4; step++) begin
                    g = pick(16);
                    cycle(1'b0);
                    case (mode)
                        NORMAL:  expect_outputs(g, 2'b00, "normal");
                        OBSERVE: expect_outputs(g, selection, "observe");
                        SWEEP:   expect_outputs(step, selection, "sweep");
                        HOLD:    expect_outputs(frozen, selection, "hold");
                    endcase
                end
            end
    endtask

    task automatic sweep_wrap();
        start("sweep wrap");
        enter(SWEEP, 2'b01);
        for (int step = 0; step < 20; step++) begin
            expect_outputs(step % 16, 2'b01, "counter");
            cycle(1'b0);
        end
    endtask

    task automatic hold_freezes();
        logic [5:0] bits;
        logic [3:0] frozen;

        start("hold freezes the counter");
        enter(SWEEP, 2'b10);
        repeat (7) cycle(1'b0);
        bits = frame_bits(HOLD, 2'b10, 1);
        send_bits(bits, 5);
        frozen = code;
        cycle(bits[0]);
        require(model_mode == HOLD, "hold frame did not land");
        for (int step = 0; step < 24; step++) begin
            g = pick(16);
            cycle(1'b0);
            expect_outputs(frozen, 2'b10, "frozen");
        end
        enter(SWEEP, 2'b10);
        expect_outputs(4'd0, 2'b10, "sweep restarts from 0");
    endtask

    task automatic bad_parity();
        start("bad parity");
        enter(OBSERVE, 2'b10);
        for (int mode = 0; mode < 4; mode++)
            for (int selection = 0; selection < 4; selection++) begin
                send_frame(mode, selection, 0);
                require(model_mode == OBSERVE && model_sel == 2'b10, "model took a bad frame");
                expect_outputs(g, 2'b10, "state unchanged");
            end

        // a bad frame in sweep mode leaves the counter running
        enter(SWEEP, 2'b11);
        send_frame(HOLD, 2'b00, 0);
        expect_outputs(4'd6, 2'b11, "sweep kept counting");
    endtask

    task automatic idle_high();
        start("line idling high");
        enter(OBSERVE, 2'b11);
        repeat (60) begin
            g = pick(16);
            cycle(1'b1);
            expect_outputs(g, 2'b11, "state unchanged");
        end
        repeat (6) cycle(1'b0);
    endtask

    // a UART byte: idle high, start bit 0, data LSB first, stop bit 1
    task automatic uart(input logic [7:0] data, input int idle);
        repeat (idle) cycle(1'b1);
        cycle(1'b0);
        for (int i = 0; i < 8; i++)
            cycle(data[i]);
        cycle(1'b1);
        repeat (12) cycle(1'b1);
    endtask

    task automatic uart_frames();
        // 8'h13 after an idle of whole frames reads as sweep with sel 01
        start("uart byte, aligned");
        restart();
        uart(8'h13, 12);
        require(model_mode == SWEEP && model_sel == 2'b01, "byte not taken as a sweep frame");
        expect_outputs(4'd15, 2'b01, "sweep from the byte");
        repeat (6) cycle(1'b0);

        // after an idle of nine bits the start bit falls inside a frame, which lands as hold, then normal
        start("uart byte, misaligned");
        restart();
        uart(8'h13, 9);
        require(model_mode == NORMAL && model_sel == 2'b01, "byte not taken as hold then normal");
        expect_outputs(g, 2'b00, "normal after the byte");
        repeat (6) cycle(1'b0);

        start("uart bytes, random");
        repeat (40)
            uart(pick(256), pick(13));
        repeat (6) cycle(1'b0);
    endtask

    task automatic en_mid_frame();
        logic [5:0] bits;

        start("en falling mid-frame");
        enter(SWEEP, 2'b01);
        repeat (3) cycle(1'b0);
        bits = frame_bits(OBSERVE, 2'b11, 1);
        send_bits(bits, 3);
        g = 4'd9;
        set_en(1'b0);
        pause();
        expect_outputs(4'd9, 2'b00, "reset at once");
        cycle(bits[2]);
        cycle(bits[1]);
        cycle(bits[0]);
        expect_outputs(4'd9, 2'b00, "frame lost");
        set_en(1'b1);
        cycle(1'b0);
        cycle(1'b0);
        enter(HOLD, 2'b10);
        expect_outputs(4'd0, 2'b10, "counter cleared by reset");

        // the rest of the frame arrives after release and is read as new bits
        start("en pulse mid-frame");
        bits = frame_bits(SWEEP, 2'b11, 1);
        send_bits(bits, 2);
        set_en(1'b0);
        pause();
        set_en(1'b1);
        cycle(bits[3]);
        cycle(bits[2]);
        cycle(bits[1]);
        cycle(bits[0]);
        repeat (8) cycle(1'b0);

        // reset from sweep with the clock stopped afterwards
        start("clock stopped after reset from sweep");
        enter(SWEEP, 2'b11);
        repeat (5) cycle(1'b0);
        set_en(1'b0);
        for (int value = 0; value < 16; value++) begin
            g = value ^ 4'b0101;
            pause();
            expect_outputs(value ^ 4'b0101, 2'b00, "code follows g");
        end
        set_en(1'b1);
        cycle(1'b0);
        cycle(1'b0);
    endtask

    task automatic g_moving();
        start("g changing in normal mode");
        enter(NORMAL, 2'b11);
        for (int value = 0; value < 16; value++) begin
            g = value;
            pause();
            expect_outputs(value, 2'b00, "between edges");
            cycle(1'b0);
        end

        start("g changing in observe mode");
        enter(OBSERVE, 2'b01);
        for (int value = 15; value >= 0; value--) begin
            g = value;
            cycle(1'b0);
            expect_outputs(value, 2'b01, "after an edge");
            g = ~value;
            pause();
            expect_outputs(~value, 2'b01, "clock stopped");
        end
    endtask

    task automatic back_to_back();
        start("frames back to back");
        for (int i = 0; i < 32; i++)
            send_frame(pick(4), pick(4), pick(4) != 0);
        repeat (6) cycle(1'b0);
    endtask

    // random stimulus
    task automatic random_actions();
        logic [5:0] bits;

        start("random");
        repeat (RANDOM_ACTIONS) begin
            if (pick(3) == 0)
                g = pick(16);
            case (pick(16))
                0, 1, 2, 3, 4, 5:
                    send_frame(pick(4), pick(4), pick(8) != 0);
                6, 7:
                    repeat (1 + pick(8)) cycle(1'b0);
                8, 9:
                    repeat (1 + pick(12)) cycle(pick(2));
                10:
                    repeat (1 + pick(14)) cycle(1'b1);
                11: begin
                    bits = frame_bits(pick(4), pick(4), 1);
                    send_bits(bits, 1 + pick(5));
                    repeat (pick(3)) cycle(1'b0);
                end
                12:
                    repeat (1 + pick(4)) begin
                        g = pick(16);
                        pause();
                    end
                13:
                    if (pick(6) == 0) begin
                        set_en(1'b0);
                        repeat (1 + pick(3)) begin
                            g = pick(16);
                            pause();
                        end
                        repeat (pick(3)) cycle(pick(2));
                        set_en(1'b1);
                        repeat (pick(3)) pause();
                    end
                14:
                    repeat (pick(40)) cycle(1'b0);
                15:
                    uart(pick(256), pick(13));
            endcase
        end
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);

        // en starts unknown and falls at 1 ns, so the asynchronous clear sees an edge
        #1 set_en(1'b0);
        pause();

        stopped_after_reset();
        release_edges_ignored();
        every_mode_and_selection();
        sweep_wrap();
        hold_freezes();
        bad_parity();
        idle_high();
        uart_frames();
        en_mid_frame();
        g_moving();
        back_to_back();
        random_actions();

        $display("failures = %0d", mismatches + unrun);
        $finish;
    end

endmodule
