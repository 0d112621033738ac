// ============================================================================
// logic_bench.sv  self-checking bench of the controller in the model
// ============================================================================
// The bench keeps its own frame count from EN and the clock, and compares
// the model's phases, DAC bits, DRDY and DOUT with it at a quarter period
// after every clock edge, and at every edge of the signals themselves.
// Each failure is printed as one "failure:" line; the figures come last.
`timescale 1ns / 1ps

module logic_bench;

    // ------------------------------------------------------------------------
    // Settings
    // ------------------------------------------------------------------------
    localparam real PERIOD         = 1000.0;   // ns
    localparam real HALF           = PERIOD / 2.0;
    localparam real QUARTER        = PERIOD / 4.0;
    localparam real UNIT_NA        = 4.0;
    localparam real IDLE_NA        = 500.0;    // input of frames that carry no test input
    localparam real EDGE_LSB       = 0.05;     // distance of the transition inputs from each transition
    localparam real STOP_NS        = 2000.0;
    localparam int  FRAME          = 10;
    localparam int  WAKE_CLOCKS    = 1024;
    localparam int  FIRST_READY    = 1030;     // first frame end after the wake-up count
    localparam int  RELEASE_FALLS  = 2;
    localparam int  STANDBY_CLOCKS = 40;
    localparam int  RANDOM_INPUTS  = 64;
    localparam int  SEED           = 20;
    localparam int  MAX_INPUTS     = 1024;
    localparam int  MAX_PRINTED    = 200;

    // check classes
    localparam int STANDBY = 0;
    localparam int PHASES  = 1;
    localparam int BITS    = 2;
    localparam int READY   = 3;
    localparam int OUTPUT  = 4;
    localparam int CODES   = 5;
    localparam int BENCH   = 6;
    localparam int CLASSES = 7;

    // ------------------------------------------------------------------------
    // Converter
    // ------------------------------------------------------------------------
    // EN is unknown until the bench drives it low at 1 ns, as at power-up.
    real        iin    = IDLE_NA * 1.0e-9;
    real        iunit  = UNIT_NA * 1.0e-9;
    logic       enable;
    logic       clock  = 1'b0;
    logic [7:0] code;
    logic       ready;

    csar_adc_model dut (
        .IIN(iin), .IUNIT(iunit), .EN(enable), .CLK(clock), .DOUT(code), .DRDY(ready)
    );

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------
    int checks         = 0;
    int failures       = 0;
    int codes_checked  = 0;
    int class_checks   [0:CLASSES-1];
    int class_failures [0:CLASSES-1];

    // where the current check point lies, for the messages
    bit point_standby = 1'b1;
    bit point_high    = 1'b0;
    int point_cycle   = 0;

    initial begin
        for (int i = 0; i < CLASSES; i++) begin
            class_checks[i]   = 0;
            class_failures[i] = 0;
        end
    end

    function automatic string class_name(input int kind);
        case (kind)
            STANDBY: return "standby";
            PHASES:  return "phases";
            BITS:    return "dac_bits";
            READY:   return "drdy";
            OUTPUT:  return "dout";
            CODES:   return "codes";
            default: return "sequence";
        endcase
    endfunction

    function automatic string where();
        if (point_standby) return "in standby";
        if (point_high) return $sformatf("in cycle %0d with the clock high", point_cycle);
        return $sformatf("in cycle %0d with the clock low", point_cycle);
    endfunction

    task automatic check(input int kind, input bit passed, input string message);
        checks             = checks + 1;
        class_checks[kind] = class_checks[kind] + 1;
        if (!passed) begin
            failures             = failures + 1;
            class_failures[kind] = class_failures[kind] + 1;
            if (failures <= MAX_PRINTED)
                $display("failure: %.3f ns: %s: %s", $realtime, class_name(kind), message);
        end
    endtask

    task automatic expect_bit(input int kind, input string name, input logic actual, input logic expected);
        check(kind, actual === expected,
              $sformatf("%s is %b %s, expected %b", name, actual, where(), expected));
    endtask

    // ------------------------------------------------------------------------
    // Inputs
    // ------------------------------------------------------------------------
    real input_na   [0:MAX_INPUTS-1];
    bit  held_input [0:MAX_INPUTS-1];     // same input as the one before, in the next frame
    int  input_code [0:MAX_INPUTS-1];     // code read at its DRDY
    int  input_read [0:MAX_INPUTS-1];     // clock of that DRDY
    int  input_count = 0;

    function automatic int ideal_code(input real current_na);
        int value;
        value = $rtoi($floor(current_na / UNIT_NA + 0.5));
        if (value < 0)   value = 0;
        if (value > 255) value = 255;
        return value;
    endfunction

    task automatic add_input(input real current_na, input bit held);
        if (input_count >= MAX_INPUTS) $fatal(1, "error: more than %0d inputs", MAX_INPUTS);
        input_na[input_count]   = current_na;
        held_input[input_count] = held;
        input_code[input_count] = -1;
        input_read[input_count] = -1;
        input_count             = input_count + 1;
    endtask

    task automatic add_eight_points();
        add_input(  10.9, 1'b0);
        add_input(1013.3, 1'b0);
        add_input( 147.3, 1'b0);
        add_input( 858.2, 1'b0);
        add_input( 289.7, 1'b0);
        add_input( 712.9, 1'b0);
        add_input( 433.1, 1'b0);
        add_input( 571.4, 1'b0);
    endtask

    // ------------------------------------------------------------------------
    // Reference frame
    // ------------------------------------------------------------------------
    // RSTN rises on the second falling edge after EN rises. That half cycle
    // is cycle 0 of the first frame, and every rising edge after it starts
    // the next cycle.
    bit  released             = 1'b0;
    int  cycle                = 0;
    int  clock_count          = 0;
    int  clocks_since_enable  = 0;
    int  clocks_since_release = 0;
    int  falls_since_enable   = 0;
    bit  ready_seen           = 1'b0;     // a DRDY since the release
    real last_rise_at         = -1.0;
    real last_fall_at         = -1.0;

    // ------------------------------------------------------------------------
    // Edges of the model's signals
    // ------------------------------------------------------------------------
    real sample_rose_at  = -1.0;
    real sample_fell_at  = -1.0;
    real convert_rose_at = -1.0;
    real convert_fell_at = -1.0;
    real reset_rose_at   = -1.0;
    real reset_fell_at   = -1.0;
    real dout_moved_at   = -1.0;
    bit  dout_moved      = 1'b0;
    int  sample_edges    = 0;
    int  convert_edges   = 0;
    int  reset_edges     = 0;
    int  ready_edges     = 0;
    int  bits_changes    = 0;

    always @(dut.sample) begin
        sample_edges = sample_edges + 1;
        if (dut.sample === 1'b1) sample_rose_at = $realtime;
        if (dut.sample === 1'b0) sample_fell_at = $realtime;
    end

    always @(dut.convert) begin
        convert_edges = convert_edges + 1;
        if (dut.convert === 1'b1) convert_rose_at = $realtime;
        if (dut.convert === 1'b0) convert_fell_at = $realtime;
    end

    always @(dut.comparator_reset) begin
        reset_edges = reset_edges + 1;
        if (dut.comparator_reset === 1'b1) reset_rose_at = $realtime;
        if (dut.comparator_reset === 1'b0) reset_fell_at = $realtime;
    end

    // DAC bits move only at rising edges, where RST is already high
    always @(dut.bits) begin
        bits_changes = bits_changes + 1;
        check(BITS, dut.comparator_reset === 1'b1,
              $sformatf("DAC bits changed to %b while RST was %b", dut.bits, dut.comparator_reset));
    end

    always @(code) begin
        dout_moved    = 1'b1;
        dout_moved_at = $realtime;
    end

    always @(posedge ready) begin
        ready_edges = ready_edges + 1;
        check(READY, enable === 1'b1, "DRDY rose with EN low");
        check(READY, clocks_since_enable > WAKE_CLOCKS,
              $sformatf("DRDY rose at clock %0d after EN, within the first %0d", clocks_since_enable, WAKE_CLOCKS));
        if (!ready_seen)
            check(READY, clocks_since_release == FIRST_READY,
                  $sformatf("first DRDY at clock %0d after the release, expected %0d", clocks_since_release, FIRST_READY));
        ready_seen = 1'b1;
    end

    always @(negedge ready) ready_edges = ready_edges + 1;

    // ------------------------------------------------------------------------
    // Frame state
    // ------------------------------------------------------------------------
    int         feed_until    = 0;        // inputs below this index may be fed
    int         next_input    = 0;
    int         converted     = 0;        // inputs read, in order
    int         current_input = -1;       // input on IIN, -1 for the idle input
    real        current_na    = IDLE_NA;
    int         held_index    = -1;       // input held by the memory
    real        held_na       = IDLE_NA;
    bit         held_valid    = 1'b0;
    bit         window_clean  = 1'b0;     // the frame now ending ran whole since the release
    bit         ready_before  = 1'b0;     // DRDY expected in the frame now ending
    logic [7:0] frame_dout    = 8'd0;
    logic [7:0] frame_bits    [2:9];

    task automatic apply_input();
        if (clocks_since_release + FRAME >= WAKE_CLOCKS && next_input < feed_until) begin
            current_input = next_input;
            current_na    = input_na[next_input];
            next_input    = next_input + 1;
        end else begin
            current_input = -1;
            current_na    = IDLE_NA;
        end
        iin = current_na * 1.0e-9;
    endtask

    // the frame that ends here: its edges, its bits and its code
    task automatic close_frame(input bit ready_now);
        int expected_bits;
        int expected_code;

        if (window_clean) begin
            check(PHASES, sample_edges == 2,
                  $sformatf("SAMPLE moved %0d times in a frame, expected 2", sample_edges));
            check(PHASES, convert_edges == 2,
                  $sformatf("CONV moved %0d times in a frame, expected 2", convert_edges));
            check(PHASES, reset_edges == 16,
                  $sformatf("RST moved %0d times in a frame, expected 16", reset_edges));
            check(BITS, bits_changes == 9,
                  $sformatf("DAC bits changed %0d times in a frame, expected 9", bits_changes));
            check(READY, ready_edges == ready_before + ready_now,
                  $sformatf("DRDY moved %0d times in a frame, expected %0d", ready_edges, ready_before + ready_now));
            check(PHASES, sample_rose_at == last_rise_at, "SAMPLE did not rise at the rising edge of cycle 0");
            check(PHASES, convert_fell_at == last_rise_at, "CONV did not fall at the rising edge of cycle 0");

            // SAR sequence: each cycle tries one bit under the decisions above it
            for (int c = 2; c <= 9; c++) begin
                expected_bits = (code & ((8'hFF << (10 - c)) & 8'hFF)) | (1 << (9 - c));
                check(BITS, frame_bits[c] === 8'(expected_bits),
                      $sformatf("DAC bits %b in cycle %0d, expected %b from DOUT %b",
                                frame_bits[c], c, 8'(expected_bits), code));
            end
        end

        if (ready_now && held_valid) begin
            expected_code = ideal_code(held_na);
            codes_checked = codes_checked + 1;
            check(CODES, code === 8'(expected_code),
                  $sformatf("code %0d for %.3f nA, expected %0d", code, held_na, expected_code));
            if (held_index >= 0) begin
                check(BENCH, held_index == converted,
                      $sformatf("input %0d read where input %0d was due", held_index, converted));
                input_code[held_index] = code;
                input_read[held_index] = clock_count;
                if (held_input[held_index] && held_index > 0) begin
                    check(CODES, input_read[held_index - 1] == clock_count - FRAME,
                          $sformatf("held input %0d: no DRDY in the frame before", held_index));
                    check(CODES, input_code[held_index - 1] == code,
                          $sformatf("held input %0d: code %0d, then %0d", held_index, input_code[held_index - 1], code));
                end
                converted = held_index + 1;
            end
        end

        sample_edges  = 0;
        convert_edges = 0;
        reset_edges   = 0;
        ready_edges   = 0;
        bits_changes  = 0;
        window_clean  = released;
        ready_before  = ready_now;
        frame_dout    = code;
    endtask

    task automatic check_point(input bit high);
        bit ready_now;
        int c;

        point_standby = !released;
        point_high    = high;
        point_cycle   = cycle;
        c             = cycle;

        if (!released) begin
            expect_bit(STANDBY, "RSTN",    dut.reset_n,          1'b0);
            expect_bit(STANDBY, "SAMPLE",  dut.sample,           1'b1);
            expect_bit(STANDBY, "CONV",    dut.convert,          1'b0);
            expect_bit(STANDBY, "RST",     dut.comparator_reset, 1'b1);
            expect_bit(STANDBY, "DRDY",    ready,                1'b0);
            check(STANDBY, code === 8'd0,      $sformatf("DOUT is %b in standby, expected 0", code));
            check(STANDBY, dut.bits === 8'd0,  $sformatf("DAC bits are %b in standby, expected 0", dut.bits));
            dout_moved = 1'b0;
            return;
        end

        ready_now = (c == 0) && (clocks_since_release >= WAKE_CLOCKS);

        // levels
        expect_bit(STANDBY, "RSTN",   dut.reset_n,          1'b1);
        expect_bit(PHASES,  "SAMPLE", dut.sample,           c == 0 || (c == 1 && high));
        expect_bit(PHASES,  "CONV",   dut.convert,          c >= 2);
        expect_bit(PHASES,  "RST",    dut.comparator_reset, c <= 1 || high);
        expect_bit(READY,   "DRDY",   ready,                ready_now);
        if (clocks_since_enable <= WAKE_CLOCKS)
            expect_bit(READY, "DRDY in the first 1024 clocks after EN", ready, 1'b0);
        check(BITS, dut.bits_n === ~dut.bits,
              $sformatf("BN %b is not the inverse of B %b %s", dut.bits_n, dut.bits, where()));
        if (c <= 1)
            check(BITS, dut.bits === 8'd0, $sformatf("DAC bits are %b %s, expected 0", dut.bits, where()));
        else if (high)
            frame_bits[c] = dut.bits;

        // edges of this cycle
        if (!high && c == 1)
            check(PHASES, sample_fell_at == last_fall_at, "SAMPLE did not fall at the falling edge of cycle 1");
        if (high && c == 2)
            check(PHASES, convert_rose_at == last_rise_at, "CONV did not rise at the rising edge of cycle 2");
        if (!high && c >= 2)
            check(PHASES, reset_fell_at == last_fall_at, {"RST did not fall at the falling edge ", where()});
        if (high && c >= 3)
            check(PHASES, reset_rose_at == last_rise_at, {"RST did not rise at the rising edge ", where()});

        // a frame ends at each rising edge into cycle 0
        if (high && c == 0) begin
            if (window_clean)
                check(PHASES, reset_rose_at == last_rise_at, {"RST did not rise at the rising edge ", where()});
            close_frame(ready_now);
            apply_input();
        end else begin
            check(OUTPUT, code === frame_dout,
                  $sformatf("DOUT is %b %s, %b at the start of the frame", code, where(), frame_dout));
        end
        if (dout_moved)
            check(OUTPUT, high && c == 0 && dout_moved_at == last_rise_at,
                  $sformatf("DOUT moved at %.3f ns, not at the rising edge into cycle 0", dout_moved_at));
        dout_moved = 1'b0;

        // the memory freezes IIN at the falling edge of cycle 1
        if (!high && c == 1) begin
            held_index = current_input;
            held_na    = current_na;
            held_valid = 1'b1;
        end
    endtask

    always @(posedge clock) begin
        last_rise_at = $realtime;
        if (enable === 1'b1) clocks_since_enable = clocks_since_enable + 1;
        if (released) begin
            clock_count          = clock_count + 1;
            clocks_since_release = clocks_since_release + 1;
            cycle                = (cycle + 1) % FRAME;
        end
        #(QUARTER) check_point(1'b1);
    end

    always @(negedge clock) begin
        last_fall_at = $realtime;
        if (enable === 1'b1 && !released) begin
            falls_since_enable = falls_since_enable + 1;
            if (falls_since_enable == RELEASE_FALLS) begin
                released             = 1'b1;
                cycle                = 0;
                clocks_since_release = 0;
                ready_seen           = 1'b0;
                window_clean         = 1'b0;
                ready_before         = 1'b0;
                held_valid           = 1'b0;
                frame_dout           = 8'd0;
            end
        end
        #(QUARTER) check_point(1'b0);
    end

    always @(posedge enable) begin
        clocks_since_enable = 0;
        falls_since_enable  = 0;
    end

    // Standby must be clean at once: the clamps act in the same time step
    // as EN, and an input caught in conversion is fed again after the
    // wake-up.
    always @(negedge enable) begin
        released      = 1'b0;
        window_clean  = 1'b0;
        held_valid    = 1'b0;
        current_input = -1;
        next_input    = converted;
        #0.001;
        point_standby = 1'b1;
        expect_bit(STANDBY, "SAMPLE right after EN fell", dut.sample,           1'b1);
        expect_bit(STANDBY, "CONV right after EN fell",   dut.convert,          1'b0);
        expect_bit(STANDBY, "RST right after EN fell",    dut.comparator_reset, 1'b1);
        expect_bit(STANDBY, "DRDY right after EN fell",   ready,                1'b0);
        check(STANDBY, code === 8'd0, $sformatf("DOUT is %b right after EN fell, expected 0", code));
    end

    // ------------------------------------------------------------------------
    // Clock
    // ------------------------------------------------------------------------
    task automatic clocks(input int count);
        repeat (count) begin
            clock = 1'b1;
            #(HALF);
            clock = 1'b0;
            #(HALF);
        end
    endtask

    // runs to the end of the given cycle, clock low
    task automatic clock_to_end_of(input int target);
        repeat (FRAME) begin
            clocks(1);
            if (released && cycle == target) break;
        end
        check(BENCH, released && cycle == target, $sformatf("the bench did not reach cycle %0d", target));
    endtask

    task automatic convert_inputs(input int last);
        int bound;
        feed_until = last;
        bound      = FIRST_READY + FRAME * (last - converted + 2);
        repeat (bound) begin
            if (converted >= last) break;
            clocks(1);
        end
        check(BENCH, converted >= last,
              $sformatf("%0d of %0d inputs read within %0d clocks", converted, last, bound));
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    integer seed = SEED;
    int     end_first, end_enable, end_stop, end_last;

    initial begin
        int  code_value;
        real fraction;

        // eight points, codes next to each transition, ends and beyond
        add_eight_points();
        for (int n = 1; n <= 255; n++) begin
            add_input((n - 0.5 - EDGE_LSB) * UNIT_NA, 1'b0);
            add_input((n - 0.5 + EDGE_LSB) * UNIT_NA, 1'b0);
        end
        add_input(   0.0, 1'b0);
        add_input(   4.0, 1'b0);
        add_input(1016.0, 1'b0);
        add_input(1020.0, 1'b0);
        add_input( 433.1, 1'b0);
        add_input( 433.1, 1'b1);
        add_input(1020.0, 1'b0);
        add_input(1020.0, 1'b1);
        add_input(1500.0, 1'b0);
        add_input(-100.0, 1'b0);
        add_input(  -1.0, 1'b0);

        // random codes, each input at least 0.05 LSB from a transition
        for (int i = 0; i < RANDOM_INPUTS; i++) begin
            code_value = $dist_uniform(seed, -3, 258);
            fraction   = $dist_uniform(seed, -45, 45) / 100.0;
            add_input((code_value + fraction) * UNIT_NA, 1'b0);
        end
        end_first = input_count;
        add_eight_points();
        end_enable = input_count;
        add_eight_points();
        end_stop = input_count;
        add_eight_points();
        end_last = input_count;

        // standby with the clock running, then EN while the clock is high
        #1 enable = 1'b0;
        #(HALF);
        clocks(STANDBY_CLOCKS);
        clock = 1'b1;
        #100 enable = 1'b1;
        #(HALF - 100.0) clock = 1'b0;
        #(HALF);
        convert_inputs(end_first);

        // EN dropped in cycle 5 with the clock low, raised with the clock low
        feed_until = end_enable;
        clocks(3 * FRAME);
        clock_to_end_of(4);
        clock = 1'b1;
        #(HALF) clock = 1'b0;
        #100;
        check(BENCH, code !== 8'd0, "DOUT already 0 where EN is dropped");
        enable = 1'b0;
        #(HALF - 100.0);
        clocks(STANDBY_CLOCKS);
        clock = 1'b1;
        #(HALF) clock = 1'b0;
        #200 enable = 1'b1;
        #(HALF - 200.0);
        convert_inputs(end_enable);

        // Clock stopped in conversion, clock low in cycle 5, and in cycle 0
        // with the clock high. The model's held current keeps its fitted
        // drift from the first read on while the clock is stopped; with the
        // ideal parameters that drift is zero and the held current does not
        // move. The stop is 2 us, so the last decision still comes within
        // 10 us of sampling, the span of the specification's hold-error row.
        // In cycle 0 the memory tracks IIN and DRDY stays high.
        feed_until = end_stop;
        clocks(2 * FRAME);
        clock_to_end_of(4);
        clock = 1'b1;
        #(HALF) clock = 1'b0;
        #(HALF / 2.0);
        #(STOP_NS);
        #(HALF / 2.0);
        clocks(2 * FRAME);
        clock_to_end_of(9);
        clock = 1'b1;
        #(HALF / 2.0);
        #(STOP_NS);
        #(HALF / 2.0) clock = 1'b0;
        #(HALF);
        convert_inputs(end_stop);

        // EN dropped while DRDY is high; standby with the clock stopped, EN
        // raised while it is stopped, then the clock restarts
        feed_until = end_last;
        clock_to_end_of(9);
        clock = 1'b1;
        #100;
        check(BENCH, ready === 1'b1, "DRDY not high where EN is dropped");
        enable = 1'b0;
        #(HALF - 100.0) clock = 1'b0;
        #(HALF);
        clocks(STANDBY_CLOCKS);
        #(3.0 * STOP_NS) enable = 1'b1;
        #(STOP_NS);
        convert_inputs(end_last);
        clocks(FRAME);

        // figures
        for (int i = 0; i < CLASSES; i++)
            $display("summary %-9s checks %7d failures %5d", class_name(i), class_checks[i], class_failures[i]);
        if (failures > MAX_PRINTED) $display("failures not printed: %0d", failures - MAX_PRINTED);
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $display("codes = %0d", codes_checked);
        $display("end of logic_bench");
        $finish;
    end

endmodule
