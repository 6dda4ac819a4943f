// Testbench of xo_divider, for the RTL and for the mapped netlist on the kit's cell models
`timescale 1ns / 1ps

module xo_divider_tb;

    localparam real HALF = 15258.789;

    reg  clk32k = 1'b1;
    reg  rstb;
    wire clk4k;
    wire inj;

    xo_divider dut (.CLK32K(clk32k), .RSTB(rstb), .CLK4K(clk4k), .INJ(inj));

    integer errors = 0;
    integer edge_count = 0;
    integer rising_in_window = 0;
    integer windows = 0;
    reg     from_reset = 1'b1;
    realtime last_inj = -1.0;
    realtime last_clk4k = -1.0;

    task fail(input [8*80-1:0] what);
        begin
            errors = errors + 1;
            $display("ERROR at %0t, edge %0d: %0s", $realtime, edge_count, what);
        end
    endtask

    // The clock starts high, so its falling edges are the odd multiples of HALF
    always #(HALF) clk32k = ~clk32k;

    function at_falling_edge(input realtime now);
        real phase;
        begin
            phase = now - 2.0 * HALF * $floor(now / (2.0 * HALF));
            at_falling_edge = phase > HALF - 0.0005 && phase < HALF + 0.0005;
        end
    endfunction

    always @(negedge clk32k) if (rstb) edge_count = edge_count + 1;

    always @(posedge clk32k) if (inj === 1'b1 && rstb) rising_in_window = rising_in_window + 1;

    // INJ and CLK4K may change only at a falling edge of CLK32K, at most once, or on reset
    always @(inj) begin
        if (inj !== 1'b0 && inj !== 1'b1) fail("INJ is not 0 or 1");
        else if (rstb && !at_falling_edge($realtime)) fail("INJ changed away from a falling edge of CLK32K");
        else if (rstb && $realtime == last_inj) fail("INJ changed twice at one edge");
        last_inj = $realtime;
        if (inj === 1'b0 && rstb) begin
            if (from_reset) from_reset = 1'b0;
            else begin
                if (rising_in_window != 1) fail("the INJ window did not span exactly one rising edge");
                windows = windows + 1;
            end
            rising_in_window = 0;
        end
    end

    always @(clk4k) begin
        if (clk4k !== 1'b0 && clk4k !== 1'b1) fail("CLK4K is not 0 or 1");
        else if (rstb && !at_falling_edge($realtime)) fail("CLK4K changed away from a falling edge of CLK32K");
        else if (rstb && $realtime == last_clk4k) fail("CLK4K changed twice at one edge");
        last_clk4k = $realtime;
    end

    // Count after each falling edge since the release: INJ high at count 0, CLK4K the top bit
    always @(negedge clk32k) begin
        #(HALF / 2);
        if (rstb) begin
            $display("edge %0d count %0d INJ %b CLK4K %b", edge_count, edge_count % 8, inj, clk4k);
            if (inj !== (edge_count % 8 == 0)) fail("INJ is not high exactly at count 0");
            if (clk4k !== (edge_count % 8 >= 4)) fail("CLK4K is not the top bit of the count");
        end
    end

    // Reset is asynchronous: INJ high and CLK4K low at once, and held while the clock runs
    task reset_for(input real low);
        begin
            rstb = 1'b0;
            #1;
            if (inj !== 1'b1 || clk4k !== 1'b0) fail("RSTB low did not force INJ high and CLK4K low");
            #(low);
            if (inj !== 1'b1 || clk4k !== 1'b0) fail("INJ or CLK4K moved during reset");
            rstb = 1'b1;
            edge_count = 0;
            rising_in_window = 0;
            from_reset = 1'b1;
        end
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 1);

        // From power-up, release while CLK32K is high
        reset_for(2.5 * HALF);
        repeat (41) @(negedge clk32k);

        // Reset in mid-count, asserted and released while CLK32K is low
        @(negedge clk32k);
        #(HALF / 3);
        reset_for(2 * HALF);
        repeat (19) @(negedge clk32k);
        #(HALF);

        if (windows < 7) fail("too few INJ windows");
        if (errors == 0) $display("PASS %0d windows", windows);
        else $display("FAIL %0d errors", errors);
        $finish;
    end

endmodule
