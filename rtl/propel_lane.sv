module propel_lane (
    input  logic       clk8,
    input  logic       reset_n,
    input  logic [6:0] target,
    output logic [2:0] sele,
    output logic [2:0] selo,
    output logic [7:0] w,
    output logic [6:0] position
);

    // w is kept as a thermometer in flops, because a decoded count can glitch
    // a weight line while several of its bits change
    logic [3:0] odd_weight;
    logic [2:0] sele_next_phase, selo_next_phase, sele_prev_phase, selo_prev_phase;

    always_comb begin
        odd_weight = 4'd0;
        for (int i = 0; i < 8; i++) odd_weight = odd_weight + {3'd0, w[i]};
    end

    assign sele_next_phase = (selo == 3'd5) ? 3'd0 : selo + 3'd1;
    assign selo_prev_phase = (sele == 3'd0) ? 3'd5 : sele - 3'd1;
    assign sele_prev_phase = selo;
    assign selo_next_phase = sele;

    // position of the present codes
    always_comb begin
        if (odd_weight == 4'd0)
            position = {sele, 4'd0};
        else if (odd_weight == 4'd8)
            position = {selo, 4'd8};
        else if (sele == selo)
            position = {sele, 4'd0} + {3'd0, odd_weight};
        else
            position = {selo, 4'd0} + 7'd16 - {3'd0, odd_weight};
    end

    // shortest way round the 96 positions, forward on a tie
    logic [6:0] distance;
    logic       forward;
    logic       at_target;

    always_comb begin
        if (target >= position) distance = target - position;
        else                    distance = target + 7'd96 - position;
        at_target = (distance == 7'd0);
        forward   = (distance <= 7'd48);
    end

    // one move a cycle: a weight step, or a select change while that select's tap has no weight
    always_ff @(posedge clk8 or negedge reset_n) begin
        if (!reset_n) begin
            sele <= 3'd0;
            selo <= 3'd0;
            w    <= 8'd0;
        end else if (!at_target) begin
            if (odd_weight == 4'd0) begin
                if (forward && selo != selo_next_phase)
                    selo <= selo_next_phase;
                else if (!forward && selo != selo_prev_phase)
                    selo <= selo_prev_phase;
                else
                    w <= {w[6:0], 1'b1};
            end else if (odd_weight == 4'd8) begin
                if (forward && sele != sele_next_phase)
                    sele <= sele_next_phase;
                else if (!forward && sele != sele_prev_phase)
                    sele <= sele_prev_phase;
                else
                    w <= {1'b0, w[7:1]};
            end else if (forward == (sele == selo)) begin
                w <= {w[6:0], 1'b1};
            end else begin
                w <= {1'b0, w[7:1]};
            end
        end
    end

endmodule
