module hoira_ctrl (
    input  logic        \ref ,
    input  logic        fb,
    input  logic        rst_n,
    input  logic        pe,
    input  logic        dn,
    input  logic        ack,
    input  logic        cfg_wr,
    input  logic [1:0]  cfg_mode,
    input  logic [3:0]  cfg_nint,
    input  logic [15:0] cfg_frac,
    input  logic [1:0]  cfg_icp,
    output logic [5:0]  band,
    output logic [3:0]  p,
    output logic        hold,
    output logic        preset,
    output logic        win,
    output logic        sel,
    output logic        en,
    output logic        st,
    output logic [1:0]  icp,
    output logic        lock,
    output logic        cal_fail,
    output logic        lor,
    output logic        cfg_err
);

    // reset release, one synchroniser a clock edge
    logic reference_reset_n, rise_reset_n, fall_reset_n;

    hoira_sync reference_reset (
        .clock (\ref ), .reset_n (rst_n), .d (1'b1), .q (reference_reset_n)
    );

    hoira_sync rise_reset (
        .clock (fb), .reset_n (rst_n), .d (1'b1), .q (rise_reset_n)
    );

    hoira_sync #(.FALLING(1'b1)) fall_reset (
        .clock (fb), .reset_n (rst_n), .d (1'b1), .q (fall_reset_n)
    );

    // mode register
    logic [1:0]  mode;
    logic [3:0]  nint;
    logic [15:0] frac;
    logic        changed, taken;

    hoira_mode mode_register (
        .reference (\ref ),
        .reset_n   (reference_reset_n),
        .cfg_wr    (cfg_wr),
        .cfg_mode  (cfg_mode),
        .cfg_nint  (cfg_nint),
        .cfg_frac  (cfg_frac),
        .taken     (taken),
        .mode      (mode),
        .nint      (nint),
        .frac      (frac),
        .changed   (changed),
        .error     (cfg_err)
    );

    // crossings into the reference domain
    logic ack_sync, loss;

    hoira_sync #(.RESET_VALUE(1'b1)) ack_sync_stage (
        .clock (\ref ), .reset_n (reference_reset_n), .d (ack), .q (ack_sync)
    );

    hoira_sync loss_sync (
        .clock (\ref ), .reset_n (reference_reset_n), .d (lor), .q (loss)
    );

    // the count is Gray coded, so a sample taken as it moves is one edge off at most
    logic [7:0] fb_count, fb_count_sync;

    hoira_gray #(.WIDTH(8)) fb_counter (
        .clock (fb), .reset_n (rise_reset_n), .count (fb_count)
    );

    hoira_sync #(.WIDTH(8)) count_sync (
        .clock (\ref ), .reset_n (reference_reset_n), .d (fb_count), .q (fb_count_sync)
    );

    // sequencer, band search, lock detector
    logic        searching, tracking, search_done, search_pass, found, lost;
    logic        fractional, modulator, loss_ack;
    logic [3:0]  active_nint;
    logic [15:0] active_frac;
    logic        sel_q, hold_q, lock_q;

    hoira_sequencer sequencer (
        .reference   (\ref ),
        .reset_n     (reference_reset_n),
        .mode        (mode),
        .nint        (nint),
        .frac        (frac),
        .changed     (changed),
        .ack         (ack_sync),
        .loss        (loss),
        .found       (found),
        .lost        (lost),
        .search_done (search_done),
        .search_pass (search_pass),
        .taken       (taken),
        .searching   (searching),
        .tracking    (tracking),
        .fractional  (fractional),
        .active_nint (active_nint),
        .active_frac (active_frac),
        .modulator   (modulator),
        .loss_ack    (loss_ack),
        .en          (en),
        .st          (st),
        .preset      (preset),
        .hold        (hold_q),
        .sel         (sel_q),
        .win         (win),
        .lock        (lock_q),
        .cal_fail    (cal_fail)
    );

    hoira_search search (
        .reference  (\ref ),
        .reset_n    (reference_reset_n),
        .run        (searching),
        .fractional (fractional),
        .nint       (active_nint),
        .fraction   (active_frac[15:10]),
        .edges      (fb_count_sync),
        .band       (band),
        .done       (search_done),
        .pass       (search_pass)
    );

    hoira_lock lock_detector (
        .reference (\ref ),
        .reset_n   (reference_reset_n),
        .run       (tracking),
        .pe        (pe),
        .found     (found),
        .lost      (lost)
    );

    // divider domain
    logic modulator_sync;

    hoira_sync modulator_sync_stage (
        .clock (fb), .reset_n (rise_reset_n), .d (modulator), .q (modulator_sync)
    );

    // active_nint and active_frac cross without a synchroniser. They change only while the
    // outputs are on bypass, ahead of a search that begins with a settling wait.
    hoira_mash mash (
        .fb    (fb),
        .rst_n (rise_reset_n),
        .en    (modulator_sync),
        .nint  (active_nint),
        .frac  (active_frac),
        .p     (p)
    );

    logic [1:0] reference_count;

    hoira_gray #(.WIDTH(2)) reference_counter (
        .clock (\ref ), .reset_n (reference_reset_n), .count (reference_count)
    );

    hoira_lor loss_detector (
        .fb              (fb),
        .reset_n         (fall_reset_n),
        .reference_count (reference_count),
        .sel             (sel_q),
        .ack             (ack),
        .loss_ack        (loss_ack),
        .lor             (lor)
    );

    logic park;

    hoira_park pump_park (
        .fb      (fb),
        .reset_n (rise_reset_n),
        .lock    (lock_q),
        .dn      (dn),
        .park    (park)
    );

    // lor and park act at once, since the reference domain is frozen
    assign sel  = sel_q || lor;
    assign hold = hold_q || lor || park;
    assign lock = lock_q && !lor;
    assign icp  = cfg_icp;

endmodule
