module loop_ctrl #(
    parameter BAND = 32
) (
    // one vector each way, since vlnggen reorders separate ports
    input  wire [6:0]  din,
    output wire [21:0] dout
);
    // until go rises the clocks are held low and hold is forced high while the ring and the
    // filter start
    wire go    = din[5];
    wire rst_n = din[4];
    wire clock_ref = din[3] & go;
    wire clock_fb  = din[2] & go;

    wire [5:0] band;
    wire [3:0] p;
    wire [1:0] icp;
    wire hold, preset, win, sel, en, st, lock, cal_fail, lor, cfg_err;

    // static configuration: integer mode, N = 10, pump code 01
    hoira_ctrl ctrl (
        .\ref      (clock_ref),
        .fb        (clock_fb),
        .rst_n     (rst_n),
        .pe        (din[1]),
        .dn        (din[6]),
        .ack       (din[0]),
        .cfg_wr    (1'b0),
        .cfg_mode  (2'b00),
        .cfg_nint  (4'd10),
        .cfg_frac  (16'd0),
        .cfg_icp   (2'b01),
        .band      (band),
        .p         (p),
        .hold      (hold),
        .preset    (preset),
        .win       (win),
        .sel       (sel),
        .en        (en),
        .st        (st),
        .icp       (icp),
        .lock      (lock),
        .cal_fail  (cal_fail),
        .lor       (lor),
        .cfg_err   (cfg_err)
    );

    assign dout = {band, p, hold | !go, preset, win, sel, en, st, icp, lock, cal_fail, lor, cfg_err};

    // Reset is never asserted, so the locked state is loaded at time zero.
    initial begin
        // resets released
        ctrl.reference_reset.first_q = 1'b1;
        ctrl.reference_reset.q = 1'b1;
        ctrl.rise_reset.first_q = 1'b1;
        ctrl.rise_reset.q = 1'b1;
        ctrl.fall_reset.first_q = 1'b1;
        ctrl.fall_reset.q = 1'b1;

        // mode register: integer, N = 10, the write taken
        ctrl.mode_register.input_sync.first_q = {1'b0, 2'b00, 4'd10, 16'd0};
        ctrl.mode_register.input_sync.q = {1'b0, 2'b00, 4'd10, 16'd0};
        ctrl.mode_register.toggle_seen_q = 1'b0;
        ctrl.mode_register.ready_q = 2'b11;
        ctrl.mode_register.pending_q = 1'b0;
        ctrl.mode_register.take_q = 1'b0;
        ctrl.mode_register.mode = 2'b00;
        ctrl.mode_register.nint = 4'd10;
        ctrl.mode_register.frac = 16'd0;
        ctrl.mode_register.changed = 1'b0;
        ctrl.mode_register.error = 1'b0;

        // outputs on the loop, acknowledged
        ctrl.ack_sync_stage.first_q = 1'b0;
        ctrl.ack_sync_stage.q = 1'b0;
        ctrl.loss_sync.first_q = 1'b0;
        ctrl.loss_sync.q = 1'b0;

        // sequencer in LOCKED
        ctrl.sequencer.state_q = ctrl.sequencer.LOCKED;
        ctrl.sequencer.sel_seen_q = 1'b0;
        ctrl.sequencer.ack_age_q = 2'd3;
        ctrl.sequencer.bias_q = 6'd50;
        ctrl.sequencer.acquire_q = 9'd0;
        ctrl.sequencer.en = 1'b1;
        ctrl.sequencer.st = 1'b0;
        ctrl.sequencer.preset = 1'b0;
        ctrl.sequencer.hold = 1'b0;
        ctrl.sequencer.sel = 1'b0;
        ctrl.sequencer.win = 1'b0;
        ctrl.sequencer.modulator = 1'b0;
        ctrl.sequencer.lock = 1'b1;
        ctrl.sequencer.cal_fail = 1'b0;
        ctrl.sequencer.loss_ack = 1'b0;
        ctrl.sequencer.retry_q = 1'b0;
        ctrl.sequencer.kept_q = 1'b1;
        ctrl.sequencer.fractional = 1'b0;
        ctrl.sequencer.active_nint = 4'd10;
        ctrl.sequencer.active_frac = 16'd0;

        // band search finished on BAND
        ctrl.search.band = BAND[5:0];
        ctrl.search.pass = 1'b1;

        // lock detector: 32 clean cycles, no error in the last 16
        ctrl.lock_detector.clean_q = 6'd32;
        ctrl.lock_detector.history_q = 16'd0;

        // loss detector armed, its last two samples one reference edge apart
        ctrl.reference_counter.binary_q = 2'd0;
        ctrl.reference_counter.count = 2'b00;
        ctrl.loss_detector.handshake_sync.first_q = 3'b000;
        ctrl.loss_detector.handshake_sync.q = 3'b000;
        ctrl.loss_detector.sample_q = 2'b00;
        ctrl.loss_detector.last_q = 2'b10;
        ctrl.loss_detector.same_q = 1'b0;
        ctrl.loss_detector.lor = 1'b0;

        // pump not parked, lock seen by the divider domain
        ctrl.pump_park.lock_sync.first_q = 1'b1;
        ctrl.pump_park.lock_sync.q = 1'b1;
        ctrl.pump_park.park = 1'b0;
    end
endmodule
