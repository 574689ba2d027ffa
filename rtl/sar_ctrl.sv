// SAR control

module sar_clock_gate (
    input  logic CLK,
    input  logic GATE,
    output logic GCLK
);
`ifdef SYNTHESIS
    sky130_fd_sc_hd__dlclkp_1 latch (.CLK(CLK), .GATE(GATE), .GCLK(GCLK));
`else
    logic enable;

    // Latch the enable while the clock is low
    always_latch
        if (!CLK)
            enable = GATE;

    assign GCLK = CLK & enable;
`endif
endmodule

module sar_ctrl (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       CMP,
    output logic       SAMPLE,
    output logic       TE,
    output logic       STROBE,
    output logic [8:0] PH,
    output logic [8:0] PL,
    output logic [8:0] NH,
    output logic [8:0] NL,
    output logic [9:0] DATA,
    output logic       DONE
);
    localparam logic [4:0] LAST_TRACK = 5'd12;
    localparam logic [4:0] FIRST_TRIAL = 5'd13;
    localparam logic [4:0] LAST_TRIAL = 5'd22;
    localparam logic [4:0] LAST_CYCLE = 5'd23;

    logic [1:0] sync;
    logic       running;
    logic [4:0] cycle;
    logic       cycle_lowest;
    logic [3:0] cycle_upper;
    logic       armed;
    logic       window;
    logic       finished;
    logic       load_data;
    logic       load_done;
    logic       clock;
    logic       clock_n;
    logic       odd_clock;
    logic       sar_clock;
    logic [8:0] pair_clock;
    logic       lsb_clock;
    logic       data_clock;
    logic       done_clock;
    logic [8:0] up;
    logic [8:0] down;
    logic [8:0] decided;
    logic       lsb;
    logic       primed;

    // Buffer the clock once
    // The flow builds its tree on CLK, which has this buffer as its one sink,
    // so the free clock's few sinks hang off one small buffer.
`ifdef SYNTHESIS
    sky130_fd_sc_hd__clkbuf_1 clock_root (.A(CLK), .X(clock));
`else
    assign clock = CLK;
`endif

    // Clock the synchronizer and the counter's upper bits as odd counts end
    // Those bits change only as an odd count advances, and the idle count held
    // in reset is odd, so the synchronizer still sees every edge until release.
    sar_clock_gate odd_gate (.CLK(clock), .GATE(cycle_lowest), .GCLK(odd_clock));

    // Reset synchronizer
    always_ff @(posedge odd_clock or negedge RST_N)
        if (!RST_N)
            sync <= 2'b00;
        else
            sync <= {sync[0], 1'b1};

    assign running = sync[1];

    // Cycle counter and phase flops
    // The counter idles at the last cycle so that the first clock after
    // release starts cycle 0 with SAMPLE rising. SAMPLE is set for the next
    // cycle, high in cycles 0 to 12.
    assign cycle = {cycle_upper, cycle_lowest};

    always_ff @(posedge clock or negedge RST_N)
        if (!RST_N) begin
            cycle_lowest <= LAST_CYCLE[0];
            SAMPLE       <= 1'b0;
        end else if (running) begin
            cycle_lowest <= !cycle_lowest;
            SAMPLE       <= cycle == LAST_CYCLE || cycle < LAST_TRACK;
        end

    // Count in the upper bits, which are clocked only as odd counts end
    always_ff @(posedge odd_clock or negedge RST_N)
        if (!RST_N)
            cycle_upper <= LAST_CYCLE[4:1];
        else if (running)
            cycle_upper <= (cycle_upper == LAST_CYCLE[4:1]) ? 4'd0 : cycle_upper + 4'd1;

    // Arm the SAR register from the falling edge of cycle 13 to that of cycle 0
    // The register clears half a period after DATA has loaded it at the rising
    // edge of cycle 0, so the clear never races DATA's gated clock. Armed is set
    // only in cycle 13, so the idle count held in reset never arms it.
    always_ff @(negedge clock or negedge RST_N)
        if (!RST_N)
            armed <= 1'b0;
        else if (running)
            armed <= cycle == FIRST_TRIAL || (armed && cycle != 5'd0);

    // Gate enables
    // Armed separates a real cycle 23 from the idle count held in reset. DATA
    // skips the first conversion after reset, as DONE does, so it reads 0 until
    // the second conversion completes.
    assign window    = cycle >= FIRST_TRIAL && cycle <= LAST_TRIAL;
    assign finished  = armed && cycle == LAST_CYCLE;
    assign load_data = finished && primed;
    assign load_done = finished || cycle == LAST_TRACK - 5'd1;

    // Gated clocks
    // DATA's gate hangs off DONE's, whose clock runs in cycles 0 and 12 only.
    // STROBE and the SAR clock have separate gates, because the load of the
    // pair gates would delay STROBE's rise by 0.9 ns at the slow corner.
    assign clock_n = ~clock;

    sar_clock_gate te_gate     (.CLK(clock_n),    .GATE(window),    .GCLK(TE));
    sar_clock_gate strobe_gate (.CLK(clock),      .GATE(window),    .GCLK(STROBE));
    sar_clock_gate sar_gate    (.CLK(clock),      .GATE(window),    .GCLK(sar_clock));
    sar_clock_gate done_gate   (.CLK(clock),      .GATE(load_done), .GCLK(done_clock));
    sar_clock_gate data_gate   (.CLK(done_clock), .GATE(load_data), .GCLK(data_clock));

    // Register each decision pair at its own trial
    // A pair's gate opens once the pair above it has decided and until it has
    // decided itself, so its flops see only the falling edge of cycle 22 - k.
    // The enables change only at falling edges, so each settles half a period
    // before its gate's latch closes and has no hold race against it.
    assign decided = up | down;

    for (genvar k = 0; k < 9; k++) begin : pairs
        logic next_pair;

        if (k == 8)
            assign next_pair = !decided[k];
        else
            assign next_pair = decided[k + 1] && !decided[k];

        sar_clock_gate pair_gate (.CLK(sar_clock), .GATE(next_pair), .GCLK(pair_clock[k]));

        logic up_bit;
        logic down_bit;

        always_ff @(negedge pair_clock[k] or negedge armed)
            if (!armed) begin
                up_bit   <= 1'b0;
                down_bit <= 1'b0;
            end else begin
                up_bit   <= CMP;
                down_bit <= !CMP;
            end

        assign up[k]   = up_bit;
        assign down[k] = down_bit;
    end

    // Register bit 0 at the falling edge of cycle 23
    // The gate stays open until the clear, but the SAR clock's last rise in a
    // conversion is that of cycle 23.
    sar_clock_gate lsb_gate (.CLK(sar_clock), .GATE(decided[0]), .GCLK(lsb_clock));

    always_ff @(negedge lsb_clock or negedge armed)
        if (!armed)
            lsb <= 1'b0;
        else
            lsb <= CMP;

    // Decode DAC controls
    // Every control follows exactly one flop, so none can glitch.
    assign PH = ~up;
    assign NL = up;
    assign NH = ~down;
    assign PL = down;

    // Load the code at the rising edge of cycle 0
    always_ff @(posedge data_clock or negedge RST_N)
        if (!RST_N)
            DATA <= '0;
        else
            DATA <= {up, lsb};

    // Raise DONE for cycles 0 to 11
    // Primed stays low through the first conversion after reset, whose
    // tracking may start from an uncharged boost capacitor.
    always_ff @(negedge done_clock or negedge RST_N)
        if (!RST_N) begin
            DONE   <= 1'b0;
            primed <= 1'b0;
        end else begin
            DONE   <= primed && cycle == 5'd0;
            primed <= primed || cycle == 5'd0;
        end
endmodule
