// poltune calibration sequencer
`timescale 1ns / 1ps

module poltune_cal #(
    parameter int START = 4,
    parameter int SETTLE = 3,
    parameter int RAMP = 8
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp_q,
    output logic [5:0] code,
    output logic       rep_on,
    output logic       rep_rst,
    output logic       rep_pre,
    output logic       cmp_clk,
    output logic       done,
    output logic       fail
);

    localparam logic [5:0] RESET_CODE = 6'd32;
    localparam int RELEASE = SETTLE;
    localparam int STROBE = SETTLE + RAMP;
    localparam int SAMPLE = SETTLE + RAMP + 1;

    typedef enum logic [1:0] {WARM, SEARCH, FINISHED} state_t;

    logic [1:0] sync;
    logic       run_n;
    logic       gate_open;
    logic       gclk;
    state_t     state;
    logic [3:0] count;
    logic [2:0] bit_index;
    logic [5:0] kept;
    logic       strobe;
    logic       prime;
    logic       late_half;

    // synchronise reset release
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) sync <= 2'b00;
        else        sync <= {sync[0], 1'b1};

    assign run_n = sync[1];

    // power the replica and string from the first edge after release
    // rep_on does not wait for the synchroniser, and the first release comes
    // eight clocks later. z is precharged in the third of them, because the
    // auto-zero loop alone takes about eight clocks to lift z from near vss at
    // ss_hot. The string's wide units settle its taps within the eight.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) rep_on <= 1'b0;
        else        rep_on <= !done;

    // drop the trial bit when the ramp ended above t_thr (gm too high)
    assign kept = cmp_q ? code & ~(6'd1 << bit_index) : code;

    // gate the clock once done; the latch is open while clk is low
    always_latch
        if (!clk) gate_open = !(state == FINISHED);

    assign gclk = clk & gate_open;

    // sequence the search
    always_ff @(posedge gclk or negedge run_n)
        if (!run_n) begin
            state     <= WARM;
            count     <= '0;
            bit_index <= 3'd5;
            code      <= RESET_CODE;
            rep_rst   <= 1'b1;
            strobe    <= 1'b0;
            prime     <= 1'b0;
            done      <= 1'b0;
            fail      <= 1'b0;
        end else begin
            case (state)
                WARM: begin
                    count <= count + 4'd1;
                    prime <= (count == '0);
                    if (count == 4'(START - 1)) begin
                        state <= SEARCH;
                        count <= '0;
                        code  <= 6'd32;
                    end
                end

                SEARCH: begin
                    count <= count + 4'd1;
                    if (count == 4'(RELEASE - 1)) rep_rst <= 1'b0;
                    if (count == 4'(STROBE - 1))  strobe <= 1'b1;
                    if (count == 4'(SAMPLE - 1)) begin
                        strobe  <= 1'b0;
                        rep_rst <= 1'b1;
                        count   <= '0;
                        if (bit_index == 3'd0) begin
                            code    <= kept;
                            state   <= FINISHED;
                            done    <= 1'b1;
                            fail    <= (kept == 6'd0) || (kept == 6'd63);
                        end else begin
                            code      <= kept | (6'd1 << (bit_index - 3'd1));
                            bit_index <= bit_index - 3'd1;
                        end
                    end
                end

                default: ;
            endcase
        end

    // split the strobe clock in halves: strobe the comparator, then precharge z
    // The comparator must be released before the precharge ends, so cmp_clk
    // falls at the middle of the clock and rep_pre fills the second half. The
    // first warm clock precharges z in its second half too.
    always_ff @(negedge gclk or negedge run_n)
        if (!run_n) late_half <= 1'b0;
        else        late_half <= strobe | prime;

    assign cmp_clk = strobe & !late_half;
    assign rep_pre = (strobe | prime) & late_half;

endmodule
