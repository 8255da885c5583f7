`timescale 1ns / 1ps

module ctrl_bench;

    localparam time PERIOD = 100ns;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       load;
    logic [4:0] f0_code;
    logic [2:0] q_code;
    logic [2:0] mode;

    logic [4:0] f0_sel;
    logic [2:0] q_sel;
    logic       en_a8;
    logic       en_lp8;
    logic       en_bp8;
    logic       en_bp16;
    logic       en_hp8;

    // reference state
    logic [4:0] model_f0;
    logic [2:0] model_q;
    logic [2:0] model_mode;
    logic       model_mute;

    int failures = 0;
    int unknown_outputs = 0;

    salquad_ctrl dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .load    (load),
        .f0_code (f0_code),
        .q_code  (q_code),
        .mode    (mode),
        .f0_sel  (f0_sel),
        .q_sel   (q_sel),
        .en_a8   (en_a8),
        .en_lp8  (en_lp8),
        .en_bp8  (en_bp8),
        .en_bp16 (en_bp16),
        .en_hp8  (en_hp8)
    );

    always #(PERIOD / 2) clk = ~clk;

    // watchdog
    initial begin
        #(20ms);
        $fatal(1, "ctrl_bench: watchdog expired");
    end

    // reference model
    function automatic logic [4:0] model_enables(input logic [2:0] m, input logic mute);
        logic lp, bp, hp, bs, ap;
        lp = !mute && m == 3'd0;
        bp = !mute && m == 3'd1;
        hp = !mute && m == 3'd2;
        bs = !mute && m == 3'd3;
        ap = !mute && m == 3'd4;
        model_enables = {ap, lp || bs, bp || ap, ap, hp || bs};
    endfunction

    task automatic model_reset();
        model_f0   = 5'd18;
        model_q    = 3'd3;
        model_mode = 3'd1;
        model_mute = 1'b0;
    endtask

    task automatic model_load(input logic [4:0] f0, input logic [2:0] q, input logic [2:0] m);
        model_f0   = f0;
        model_q    = q;
        model_mode = m;
        model_mute = m > 3'd4;
    endtask

    // compare against model
    task automatic check(input string label);
        logic [4:0] want_enables;
        logic [4:0] got_enables;
        want_enables = model_enables(model_mode, model_mute);
        got_enables  = {en_a8, en_lp8, en_bp8, en_bp16, en_hp8};
        if (f0_sel !== model_f0 || q_sel !== model_q || got_enables !== want_enables) begin
            failures++;
            if (failures <= 20)
                $display("mismatch in %s at %0t: f0 %b/%b q %b/%b enables %b/%b (got/want)",
                         label, $time, f0_sel, model_f0, q_sel, model_q, got_enables, want_enables);
        end
    endtask

    task automatic count_unknown(input string label);
        logic [12:0] outputs;
        outputs = {f0_sel, q_sel, en_a8, en_lp8, en_bp8, en_bp16, en_hp8};
        for (int i = 0; i < $bits(outputs); i++) begin
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) begin
                unknown_outputs++;
                $display("unknown output bit %0d in %s at %0t", i, label, $time);
            end
        end
    endtask

    // drive on the falling edge, sample after the rising edge
    task automatic cycle(input logic load_level, input logic [4:0] f0, input logic [2:0] q, input logic [2:0] m);
        @(negedge clk);
        load    = load_level;
        f0_code = f0;
        q_code  = q;
        mode    = m;
        #(PERIOD / 4);
        check("setup");
        @(posedge clk);
        #1;
        if (load_level)
            model_load(f0, q, m);
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);

        // reset from unknown
        rst_n   = 1'bx;
        load    = 1'bx;
        f0_code = 'x;
        q_code  = 'x;
        mode    = 'x;
        repeat (2) @(posedge clk);
        #(PERIOD / 4);
        rst_n = 1'b0;
        #1;
        count_unknown("reset asserted");
        model_reset();
        check("reset asserted");
        repeat (2) @(posedge clk);
        #1;
        count_unknown("reset held");
        check("reset held");

        @(negedge clk);
        load  = 1'b0;
        rst_n = 1'b1;
        #1;
        count_unknown("reset released");
        repeat (3) @(posedge clk);
        #1;
        count_unknown("after release");
        check("after release");

        // every mode, f0 and q code
        for (int m = 0; m < 8; m++)
            for (int q = 0; q < 8; q++)
                for (int f = 0; f < 32; f++) begin
                    cycle(1'b1, f[4:0], q[2:0], m[2:0]);
                    check("load");
                end

        // load held low
        for (int m = 0; m < 8; m++) begin
            cycle(1'b1, 5'd7, 3'd5, m[2:0]);
            check("load before hold");
            for (int n = 0; n < 12; n++) begin
                cycle(1'b0, $urandom, $urandom, n[2:0]);
                check("load low");
            end
        end

        // reserved codes after every active mode
        for (int m = 0; m < 5; m++)
            for (int r = 5; r < 8; r++) begin
                cycle(1'b1, 5'd31, 3'd7, m[2:0]);
                check("active before reserved");
                cycle(1'b1, 5'd0, 3'd0, r[2:0]);
                check("reserved");
                cycle(1'b1, 5'd12, 3'd2, m[2:0]);
                check("active after reserved");
            end

        // reset during a load
        for (int m = 0; m < 8; m++) begin
            cycle(1'b1, 5'd3, 3'd6, m[2:0]);
            @(negedge clk);
            load    = 1'b1;
            f0_code = 5'd9;
            q_code  = 3'd1;
            mode    = 3'(m + 2);
            #(PERIOD / 4);
            rst_n = 1'b0;
            #1;
            model_reset();
            check("reset mid load");
            @(posedge clk);
            #1;
            check("reset over load edge");
            @(negedge clk);
            rst_n = 1'b1;
            load  = 1'b0;
            #1;
            check("reset release");
            @(posedge clk);
            #1;
            check("idle after reset");
            cycle(1'b1, 5'd21, 3'd4, m[2:0]);
            check("load after reset");
        end

        // reset with load low
        cycle(1'b1, 5'd1, 3'd0, 3'd6);
        check("before plain reset");
        @(negedge clk);
        load  = 1'b0;
        rst_n = 1'b0;
        #1;
        model_reset();
        check("plain reset");
        @(negedge clk);
        rst_n = 1'b1;
        @(posedge clk);
        #1;
        check("after plain reset");
        count_unknown("end");

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
