// Reset test of CTRL
`timescale 1ns / 1ps

module reset_tb;

    localparam int OUTPUT_BITS = 30;
    localparam int STATE_LIMIT = 40000;
    localparam int ADDRESSES = 32;

    // outputs under reset: no read, band 16, icp 7, N = 25, preset free, hold on, all else off
    localparam logic [OUTPUT_BITS-1:0] RESET_VALUES = {8'h00, 1'b1, 5'd16, 4'd7, 1'b0, 2'b00, 1'b0, 1'b1,
                                                        1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0};

    logic       clk100 = 1'b0;
    logic       rst_n = 1'b1;
    logic       standby_req = 1'b0;
    logic       dead = 1'b0;
    logic       psel = 1'b0;
    logic       penable = 1'b0;
    logic       pwrite = 1'b0;
    logic [4:0] paddr = 5'd0;
    logic [7:0] pwdata = 8'd0;

    logic       fb100;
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

    realtime release_time = 0.0;
    string   output_names[OUTPUT_BITS];
    string   targets[$] = '{"RESET", "BIAS", "START", "SEARCH", "GAIN", "CLOSE", "LOCKING", "LOCKED",
                          "STANDBY", "WAKE", "FAIL"};

    ctrl dut (
        .clk100(clk100), .rst_n(rst_n), .fb100(fb100), .standby_req(standby_req),
        .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
        .prdata(prdata), .pready(pready), .band(band), .icp(icp), .nsel(nsel), .preset(preset),
        .pump_en(pump_en), .hold(hold), .vco_en(vco_en), .div_run(div_run), .out_en(out_en),
        .lock(lock), .cal_fail(cal_fail), .clk_valid(clk_valid), .bias_en(bias_en)
    );

    plant loop (
        .clk100(clk100), .band(band), .preset(preset), .nsel(nsel), .pump_en(pump_en),
        .vco_en(vco_en), .div_run(div_run), .dead(dead), .fb100(fb100)
    );

    // run clk100 at 100 MHz, the reference divided by 2
    always #5.0 clk100 = ~clk100;

    // name every output bit in the order of the check vector
    // Icarus 13 yields an empty string from a conditional operator on strings, so an if is used.
    task automatic name_bits(input string name, input int width, inout int index);
        string label;
        for (int bit_index = width - 1; bit_index >= 0; bit_index--) begin
            if (width == 1) label = name;
            else label = $sformatf("%s[%0d]", name, bit_index);
            output_names[index] = label;
            index++;
        end
    endtask

    initial begin
        int index;
        index = 0;
        name_bits("prdata", 8, index);
        name_bits("pready", 1, index);
        name_bits("band", 5, index);
        name_bits("icp", 4, index);
        name_bits("nsel", 1, index);
        name_bits("preset", 2, index);
        name_bits("pump_en", 1, index);
        name_bits("hold", 1, index);
        name_bits("vco_en", 1, index);
        name_bits("div_run", 1, index);
        name_bits("out_en", 1, index);
        name_bits("lock", 1, index);
        name_bits("cal_fail", 1, index);
        name_bits("clk_valid", 1, index);
        name_bits("bias_en", 1, index);
        if (index != OUTPUT_BITS) $fatal(1, "output list has %0d bits, not %0d", index, OUTPUT_BITS);
    end

    // report every output bit that is neither 0 nor 1, and under reset every bit off its reset value
    task automatic check_outputs(input string state_name, input string phase);
        logic [OUTPUT_BITS-1:0] bits;
        logic                   value;
        int                     unknown;
        int                     wrong;
        bits = {prdata, pready, band, icp, nsel, preset, pump_en, hold, vco_en, div_run, out_en, lock,
                cal_fail, clk_valid, bias_en};
        unknown = 0;
        wrong = 0;
        for (int index = 0; index < OUTPUT_BITS; index++) begin
            value = bits[OUTPUT_BITS - 1 - index];
            if (value !== 1'b0 && value !== 1'b1) begin
                $display("unknown %s in %s %s", output_names[index], state_name, phase);
                unknown++;
            end else if ((phase == "asserted" || phase == "held")
                         && value !== RESET_VALUES[OUTPUT_BITS - 1 - index]) begin
                $display("wrong %s in %s %s", output_names[index], state_name, phase);
                wrong++;
            end
        end
        $display("check %s %s: bits %0d unknown %0d wrong %0d", state_name, phase, OUTPUT_BITS, unknown, wrong);
    endtask

    // read one register, checking every output in the access phase
    task automatic read_register(input string state_name, input logic [4:0] address);
        @(posedge clk100);
        #1.0;
        psel = 1'b1;
        pwrite = 1'b0;
        paddr = address;
        @(posedge clk100);
        #1.0;
        penable = 1'b1;
        #2.0;
        check_outputs(state_name, $sformatf("read_%02x", address));
        @(posedge clk100);
        #1.0;
        psel = 1'b0;
        penable = 1'b0;
    endtask

    // wait for a state, giving up after STATE_LIMIT cycles
    task automatic reach(input string state_name, output bit reached);
        int cycles = 0;
        while (dut.state.name() != state_name && cycles < STATE_LIMIT) begin
            @(posedge clk100);
            #0.1;
            cycles++;
        end
        reached = dut.state.name() == state_name;
        if (reached)
            $display("reached %s at %0d ns, %0d ns after release", state_name, $rtoi($realtime),
                     $rtoi($realtime - release_time));
        else $display("never reached %s", state_name);
    endtask

    initial begin
        bit reached;

        // power up in reset
        #3.0 rst_n = 1'b0;
        repeat (10) @(posedge clk100);

        foreach (targets[target]) begin
            string state_name;
            state_name = targets[target];

            // set the plant and the cluster up for this state
            dead = state_name == "FAIL";
            standby_req = state_name == "STANDBY" || state_name == "WAKE";

            // release reset between clock edges
            #2.7 rst_n = 1'b1;
            release_time = $realtime;
            if (state_name == "WAKE") begin
                reach("STANDBY", reached);
                repeat (4) @(posedge clk100);
                #4.1 standby_req = 1'b0;
            end
            reach(state_name, reached);

            if (reached) begin
                // stay a few edges in the state, except in the states that last one or two
                // Icarus 13 can't run a case statement on strings, so an if chain is used.
                if (state_name == "RESET") @(posedge clk100);
                else if (state_name != "CLOSE") repeat (4) @(posedge clk100);

                // assert reset between clock edges and check before, during and after the next edges
                #3.3 rst_n = 1'b0;
                #1.0 check_outputs(state_name, "asserted");
                repeat (4) @(posedge clk100);
                #1.0 check_outputs(state_name, "held");
                dead = 1'b0;
                standby_req = 1'b0;
                #1.7 rst_n = 1'b1;
                repeat (4) @(posedge clk100);
                #1.0 check_outputs(state_name, "released");
                for (int address = 0; address < ADDRESSES; address++)
                    read_register(state_name, 5'(address));
                #2.2 rst_n = 1'b0;
                repeat (4) @(posedge clk100);
            end
        end

        $display("done");
        $finish(0);
    end

endmodule
