// Loop stand-in for the CTRL testbenches
`timescale 1ns / 1ps

module plant #(
    parameter real FASTEST_HZ = 5.612e9,
    parameter real BAND_STEP_HZ = 30.0e6,
    parameter real KVI_HZ_PER_V = 160.0e6,
    parameter real VMID = 0.6,
    parameter real VLO = 0.35,
    parameter real VHI = 0.85,
    parameter real LOCK_DELAY_NS = 0.3
) (
    input  logic       clk100,
    input  logic [4:0] band,
    input  logic [1:0] preset,
    input  logic       nsel,
    input  logic       pump_en,
    input  logic       vco_en,
    input  logic       div_run,
    input  logic       dead,
    output logic       fb100
);

    real  vint = VMID;
    logic running;
    logic free_clock = 1'b0;
    logic locked_clock;

    // follow the preset levels, and keep vint where it was when free
    always @(preset)
        case (preset)
            2'b01: vint = VMID;
            2'b10: vint = VLO;
            2'b11: vint = VHI;
            default: ;
        endcase

    function automatic real oscillator_hz();
        return FASTEST_HZ - band * BAND_STEP_HZ + KVI_HZ_PER_V * (vint - VMID);
    endfunction

    // run only with the oscillator on and the divider released
    assign running = vco_en && div_run && !dead;

    // toggle fb100 every N oscillator cycles while the loop is open
    always begin
        if (running && !pump_en) begin
            #(1.0e9 * (nsel ? 26.0 : 25.0) / oscillator_hz());
            free_clock = ~free_clock;
        end else begin
            free_clock = 1'b0;
            @(running or pump_en);
        end
    end

    // follow clk100 at a fixed delay while the pumps run, as a locked loop would
    assign #(LOCK_DELAY_NS) locked_clock = clk100;

    assign fb100 = running && (pump_en ? locked_clock : free_clock);

endmodule
