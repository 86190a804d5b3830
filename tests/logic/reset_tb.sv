`timescale 1ns / 1ps

module reset_tb;

    // running: ref at 50 MHz, fb at 37 MHz
    // absent: both held low
    logic        rst_n;
    logic        ref_running = 1'b0, fb_running = 1'b0;
    logic        ref_absent  = 1'b0, fb_absent  = 1'b0;
    logic        pe     = 1'b0;
    logic        dn     = 1'b1;
    logic        cfg_wr = 1'b0;
    logic [1:0]  cfg_mode = 2'b00;
    logic [3:0]  cfg_nint = 4'd10;
    logic [15:0] cfg_frac = 16'd0;
    logic [1:0]  cfg_icp  = 2'b01;

    always #10    ref_running = !ref_running;
    always #13.5  fb_running  = !fb_running;

    // output gate
    logic sel_running, sel_absent, ack_running, ack_absent;

    always @(sel_running) ack_running <= #8 sel_running;
    always @(sel_absent)  ack_absent  <= #8 sel_absent;

    logic [5:0] band_running, band_absent;
    logic [3:0] p_running, p_absent;
    logic [1:0] icp_running, icp_absent;
    logic hold_running, preset_running, win_running, en_running, st_running;
    logic lock_running, cal_fail_running, lor_running, cfg_err_running;
    logic hold_absent, preset_absent, win_absent, en_absent, st_absent;
    logic lock_absent, cal_fail_absent, lor_absent, cfg_err_absent;

    hoira_ctrl running (
        .\ref (ref_running), .fb (fb_running), .rst_n, .pe, .dn, .ack (ack_running),
        .cfg_wr, .cfg_mode, .cfg_nint, .cfg_frac, .cfg_icp,
        .band (band_running), .p (p_running), .hold (hold_running), .preset (preset_running),
        .win (win_running), .sel (sel_running), .en (en_running), .st (st_running),
        .icp (icp_running), .lock (lock_running), .cal_fail (cal_fail_running),
        .lor (lor_running), .cfg_err (cfg_err_running)
    );

    hoira_ctrl absent (
        .\ref (ref_absent), .fb (fb_absent), .rst_n, .pe, .dn, .ack (ack_absent),
        .cfg_wr, .cfg_mode, .cfg_nint, .cfg_frac, .cfg_icp,
        .band (band_absent), .p (p_absent), .hold (hold_absent), .preset (preset_absent),
        .win (win_absent), .sel (sel_absent), .en (en_absent), .st (st_absent),
        .icp (icp_absent), .lock (lock_absent), .cal_fail (cal_fail_absent),
        .lor (lor_absent), .cfg_err (cfg_err_absent)
    );

    integer unknown_outputs = 0;

    function automatic integer unknown_bits(input logic [31:0] value, input integer width);
        unknown_bits = 0;
        for (integer i = 0; i < width; i++)
            if (value[i] !== 1'b0 && value[i] !== 1'b1)
                unknown_bits = unknown_bits + 1;
    endfunction

    task automatic check(input string where, input string name, input logic [31:0] value,
                         input integer width);
        integer bad;
        string bits;
        bad = unknown_bits(value, width);
        unknown_outputs = unknown_outputs + bad;
        bits = "";
        for (integer i = width - 1; i >= 0; i--)
            bits = {bits, $sformatf("%b", value[i])};
        if (bad > 0)
            bits = {bits, "  unknown"};
        $display("%-42s %-9s %s", where, name, bits);
    endtask

    task automatic check_running(input string when);
        string where;
        where = {"reference running, ", when};
        check(where, "band",     {26'd0, band_running},     6);
        check(where, "p",        {28'd0, p_running},        4);
        check(where, "hold",     {31'd0, hold_running},     1);
        check(where, "preset",   {31'd0, preset_running},   1);
        check(where, "win",      {31'd0, win_running},      1);
        check(where, "sel",      {31'd0, sel_running},      1);
        check(where, "en",       {31'd0, en_running},       1);
        check(where, "st",       {31'd0, st_running},       1);
        check(where, "icp",      {30'd0, icp_running},      2);
        check(where, "lock",     {31'd0, lock_running},     1);
        check(where, "cal_fail", {31'd0, cal_fail_running}, 1);
        check(where, "lor",      {31'd0, lor_running},      1);
        check(where, "cfg_err",  {31'd0, cfg_err_running},  1);
    endtask

    task automatic check_absent(input string when);
        string where;
        where = {"reference absent, ", when};
        check(where, "band",     {26'd0, band_absent},     6);
        check(where, "p",        {28'd0, p_absent},        4);
        check(where, "hold",     {31'd0, hold_absent},     1);
        check(where, "preset",   {31'd0, preset_absent},   1);
        check(where, "win",      {31'd0, win_absent},      1);
        check(where, "sel",      {31'd0, sel_absent},      1);
        check(where, "en",       {31'd0, en_absent},       1);
        check(where, "st",       {31'd0, st_absent},       1);
        check(where, "icp",      {30'd0, icp_absent},      2);
        check(where, "lock",     {31'd0, lock_absent},     1);
        check(where, "cal_fail", {31'd0, cal_fail_absent}, 1);
        check(where, "lor",      {31'd0, lor_absent},      1);
        check(where, "cfg_err",  {31'd0, cfg_err_absent},  1);
    endtask

    // rst_n falls from unknown, as at power-up
    initial begin
        #5    rst_n = 1'b0;
        #200  check_running("in reset");
              check_absent("in reset");
              rst_n = 1'b1;
        #100  check_running("0.1 us after release");
              check_absent("0.1 us after release");
        #2900 check_running("3 us after release");
              check_absent("3 us after release");
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
