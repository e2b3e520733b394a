// Refresh sequencer

module refresh_seq (
    input  logic clk,
    input  logic rst_n,
    input  logic latched,
    output logic en,
    output logic trg,
    output logic fast
);

    // Awake ticks counted from the rise of en
    localparam logic [3:0] TRG_RISE = 4'd4;
    localparam logic [3:0] TRG_FALL = 4'd5;
    localparam logic [3:0] EN_FALL = 4'd6;
    localparam logic [3:0] TRG_FALL_BOOT = 4'd12;
    localparam logic [3:0] EN_FALL_BOOT = 4'd13;

    // Sleep ticks counted from the fall of en
    localparam logic [3:0] SLEEP_LAST = 4'd9;

    logic [1:0] sync;
    logic       rst_sync_n;
    logic [3:0] count;
    logic [3:0] count_stored;
    logic       boot;
    logic       boot_n;
    logic       en_next;
    logic       sample;
    logic       retry;

    // Store the count and the boot flag so that every one of these flops
    // resets to 0. The set flop of the kit flipped its state with the clock
    // high at ff 70 C in transistor runs, so only fast keeps one.
    localparam logic [3:0] COUNT_FLIP = 4'b1001;
    assign count = count_stored ^ COUNT_FLIP;
    assign boot = !boot_n;

    // Release reset on a clock edge
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) sync <= 2'b00;
        else        sync <= {sync[0], 1'b1};
    end

    assign rst_sync_n = sync[1];

    // The count starts at the last sleep tick, so en rises on the first edge
    // after release. After the power-up sample it restarts there again, which
    // leaves a single sleep tick before the first ordinary refresh. A refresh
    // whose sample the supply gate blocked is repeated after one sleep tick too.
    always_comb begin
        if (en) en_next = count != (boot ? EN_FALL_BOOT : EN_FALL);
        else    en_next = count == SLEEP_LAST || retry;
    end

    // Step the sequence
    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            count_stored <= SLEEP_LAST ^ COUNT_FLIP;
            boot_n       <= 1'b0;
            en           <= 1'b0;
            sample       <= 1'b0;
            retry        <= 1'b0;
            fast         <= 1'b1;
        end else begin
            en   <= en_next;
            fast <= en_next;

            if (en && !en_next) begin
                count_stored <= (boot ? SLEEP_LAST : 4'd0) ^ COUNT_FLIP;
                boot_n       <= 1'b1;
            end else if (!en && en_next) begin
                count_stored <= COUNT_FLIP;
            end else begin
                count_stored <= (count + 4'd1) ^ COUNT_FLIP;
            end

            // Read latched only on the edge that drops en. The gate sets it only
            // while trg is high, a whole tick earlier, and clears it once en is
            // low, so it is steady there and needs no second stage.
            if (en && !en_next)
                retry <= latched;
            else if (!en && en_next)
                retry <= 1'b0;

            // Clear the sample whenever en is about to fall, so an upset of the
            // count can never leave the hold switch on with the core asleep
            if (!en || !en_next)
                sample <= 1'b0;
            else if (count == TRG_RISE)
                sample <= 1'b1;
            else if (count == (boot ? TRG_FALL_BOOT : TRG_FALL))
                sample <= 1'b0;
        end
    end

    // Gate the sample by en
    assign trg = sample & en;

endmodule
