`timescale 1ns / 1ps

// the logic's counter pins on every clk8 cycle into standby, read by the standby bench
module standby_tb;

    logic        clk8 = 1'b0;
    logic        rst_n, sleep, ovf, fl_fast, fl_slow, early, late, reflost, vlow, vhigh, we;
    logic [8:0]  q;
    logic [3:0]  addr;
    logic [15:0] wdata;

    logic [15:0] rdata;
    logic [1:0]  band;
    logic [3:0]  trim0, trim1, trim2, trim3, ring, sect_fail;
    logic        cnt_en, cnt_rst, bias_en, obuf_en, preset, line_en, pfd_en, fld_en, fld_rst, cp_en, stop;
    logic [2:0]  lane0_sele, lane0_selo, lane1_sele, lane1_selo, lane2_sele, lane2_selo, lane3_sele, lane3_selo;
    logic [7:0]  lane0_w, lane1_w, lane2_w, lane3_w;
    logic        locked, cal_done, cal_fail;

    propel_logic dut (.*);

    // clk8 of a 500 MHz reference
    always #8 clk8 = ~clk8;

    // windows that cut before the reference loss
    localparam int CountCycles = 4;
    localparam int StandbyState = 5;

    string  path;
    integer cycle;
    logic   tracing = 1'b0;

    always @(posedge clk8) begin
        #1;
        if (tracing) begin
            $display("%s %0d %0d %0d %0d %0d", path, cycle, dut.state, |ring, cnt_en, cnt_rst);
            cycle = cycle + 1;
        end
    end

    task automatic restart(input string name, input logic from_reset);
        tracing = 1'b0;
        path    = name;
        cycle   = 0;
        rst_n   = 1'b0;
        sleep   = 1'b0;
        {ovf, fl_fast, fl_slow, early, late, reflost, vlow, vhigh, we} = '0;
        q     = 9'd128;
        addr  = '0;
        wdata = '0;
        repeat (3) @(negedge clk8);
        rst_n   = 1'b1;
        tracing = from_reset;
    endtask

    task automatic until_standby();
        integer guard;
        guard = 0;
        while (dut.state != StandbyState && guard < 100) begin
            @(posedge clk8);
            guard = guard + 1;
        end
        repeat (3) @(posedge clk8);
        #2;
    endtask

    initial begin
        // a count cut by a reference loss, then a sleep before the next calibration
        restart("cut", 1'b1);
        wait (cnt_en === 1'b1);
        repeat (CountCycles - 1) @(posedge clk8);
        @(negedge clk8) reflost = 1'b1;
        @(posedge clk8);
        wait (bias_en === 1'b0);
        @(negedge clk8) begin
            reflost = 1'b0;
            sleep   = 1'b1;
        end
        until_standby();

        // a calibration that ends normally, a lock, then a sleep
        restart("normal", 1'b0);
        wait (locked === 1'b1);
        @(negedge clk8) begin
            sleep   = 1'b1;
            tracing = 1'b1;
        end
        until_standby();

        $display("done");
        $finish;
    end

    initial begin
        #200000;
        $display("timeout");
        $finish;
    end

endmodule
