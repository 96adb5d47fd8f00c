// CTRL for the wake bench
`timescale 1ns / 1ps

module wake_wrap #(
    parameter int BAND = 16,
    parameter int ICP = 7,
    parameter int NSEL = 0,
    parameter int WAKE_TIMER = 0
) (
    input  logic [2:0]  inputs,
    output logic [17:0] outputs
);

    logic       rst_n;
    logic       clk100;
    logic       fb100;
    logic       standby_req;
    logic [7:0] prdata;
    logic       pready;
    logic [4:0] band;
    logic [3:0] icp;
    logic       nsel;
    logic [1:0] preset;
    logic       pump_en;
    logic       hold;
    logic       vco_en;
    logic       div_run;
    logic       out_en;
    logic       lock;
    logic       cal_fail;
    logic       clk_valid;
    logic       bias_en;

    logic [17:0] control;
    logic        loaded = 1'b0;

    // d_cosim's outputs read 0 in the operating point, so each output leaves inverted from its value at
    // the start, and the bench restores it with a kit inverter
    localparam logic [17:0] START = {5'(BAND), 4'(ICP), 1'(NSEL), 2'b00, 1'b0, WAKE_TIMER == 0, WAKE_TIMER != 0,
                                     1'b0, 1'b0, 1'b1};

    assign {standby_req, fb100, clk100} = inputs;
    assign control = {band, icp, nsel, preset, pump_en, hold, vco_en, div_run, out_en, bias_en};
    assign outputs = loaded ? control ^ START : '0;

    ctrl dut (
        .clk100(clk100), .rst_n(rst_n), .fb100(fb100), .standby_req(standby_req),
        .psel(1'b0), .penable(1'b0), .pwrite(1'b0), .paddr(5'd0), .pwdata(8'd0),
        .prdata(prdata), .pready(pready), .band(band), .icp(icp), .nsel(nsel), .preset(preset),
        .pump_en(pump_en), .hold(hold), .vco_en(vco_en), .div_run(div_run), .out_en(out_en),
        .lock(lock), .cal_fail(cal_fail), .clk_valid(clk_valid), .bias_en(bias_en)
    );

    // reset every flop at time 0, then load the state that a calibration and a standby left
    // With WAKE_TIMER above 0 it starts in LOCKING that many cycles after a wake, with the oscillator
    // running, and the first clk100 edge releases the divider and the pumps.
    initial begin
        $timeformat(-12, 0, "", 0);
        rst_n = 1'b0;
        #0.001 rst_n = 1'b1;
        dut.reset_sync = 2'b11;
        dut.band_code = 5'(BAND);
        dut.icp_code = 4'(ICP);
        dut.nsel_reg = 1'(NSEL);
        dut.bias_en = 1'b1;
        if (WAKE_TIMER == 0) begin
            dut.standby_sync = 2'b11;
            dut.state = dut.STANDBY;
        end else begin
            dut.state = dut.LOCKING;
            dut.after_wake = 1'b1;
            dut.wake_timer = 8'(WAKE_TIMER);
            dut.discard_window = 1'b1;
            dut.vco_en = 1'b1;
            dut.hold = 1'b0;
        end
        loaded = 1'b1;
        $strobe("wake_wrap start %t state %0d wake_timer %0d outputs %b", $realtime, dut.state,
                dut.wake_timer, control);
    end

    // report the state and the controls after every clk100 edge
    always @(posedge clk100)
        $strobe("wake_wrap edge %t state %0d wake_timer %0d outputs %b", $realtime, dut.state,
                dut.wake_timer, control);

endmodule
