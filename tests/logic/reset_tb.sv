// Reset test of kintrak_ctrl in Icarus: no output may be X or Z, in reset or after it
//
// Reset is asserted from time 0 with every other input unknown, as at power-up. FB is known from
// halfway through reset: toggling at a rate unrelated to REF (+fb=toggling), held low (+fb=absent),
// or low until 2 us after release (+fb=late). The bus goes idle at release, and PHERR stays unknown
// until the detector is enabled. Every output bit is sampled on each REF edge and each output change,
// and each bit that is ever unknown is printed once. With FB absent the search must end with err set
// and lock low.
`timescale 1ps / 1ps

module reset_tb;

    localparam int REF_HALF_PS    = 5_000;
    localparam int FB_HALF_PS     = 4_637;      // about 108 MHz, drifting against REF
    localparam int RESET_CYCLES   = 40;
    localparam int RUN_CYCLES     = 1_500;
    localparam int LATE_PS        = 2_000_000;
    localparam int OUTPUT_BITS    = 24;

    logic       ref_clk = 1'b0;
    logic       fb;
    logic       pherr;
    logic       rst_n;
    logic       bus_we;
    logic [1:0] bus_addr;
    logic [7:0] bus_wdata;

    logic [7:0] bus_rdata;
    logic [1:0] b;
    logic [1:0] sb;
    logic [2:0] nsel;
    logic       preset;
    logic       psel;
    logic [1:0] icp;
    logic       pump_en;
    logic       th_en;
    logic       lock;
    logic       lol;
    logic       err;

    string fb_mode;

    kintrak_ctrl dut (.*);

    always #(REF_HALF_PS) ref_clk = ~ref_clk;

    // Inputs at power-up, reset and release
    initial begin
        rst_n     = 1'b0;
        fb        = 1'bx;
        pherr     = 1'bx;
        bus_we    = 1'bx;
        bus_addr  = 2'bxx;
        bus_wdata = 8'hxx;
        if (!$value$plusargs("fb=%s", fb_mode)) fb_mode = "toggling";
        if (fb_mode != "toggling" && fb_mode != "absent" && fb_mode != "late") $fatal(1, "unknown +fb=%s", fb_mode);

        #(RESET_CYCLES * REF_HALF_PS);
        fb = 1'b0;
        if (fb_mode != "absent") begin
            if (fb_mode == "late") #(RESET_CYCLES * REF_HALF_PS + LATE_PS);
            forever #(FB_HALF_PS) fb = !fb;
        end
    end

    initial begin
        #(2 * RESET_CYCLES * REF_HALF_PS - 4_000);
        bus_we    = 1'b0;
        bus_addr  = 2'd0;
        bus_wdata = 8'd0;
        rst_n     = 1'b1;
    end

    // Bus idle, its address stepping through the registers
    always @(posedge ref_clk)
        if (rst_n === 1'b1) bus_addr <= #1_000 bus_addr + 2'd1;

    // The detector's flag is known once it is enabled
    always @(posedge pump_en) pherr = 1'b0;
    always @(posedge ref_clk)
        if (pump_en === 1'b1) pherr <= #1_000 $urandom % 8 == 0;

    // Samples
    logic [OUTPUT_BITS-1:0] outputs;
    logic [OUTPUT_BITS-1:0] unknown_seen = '0;
    int samples = 0;

    assign outputs = {bus_rdata, b, sb, nsel, preset, psel, icp, pump_en, th_en, lock, lol, err};

    function automatic string bit_name(int index);
        string names[OUTPUT_BITS];
        names = '{"bus_rdata[7]", "bus_rdata[6]", "bus_rdata[5]", "bus_rdata[4]", "bus_rdata[3]",
                  "bus_rdata[2]", "bus_rdata[1]", "bus_rdata[0]", "b[1]", "b[0]", "sb[1]", "sb[0]",
                  "nsel[2]", "nsel[1]", "nsel[0]", "preset", "psel", "icp[1]", "icp[0]", "pump_en",
                  "th_en", "lock", "lol", "err"};
        return names[OUTPUT_BITS - 1 - index];
    endfunction

    task automatic sample();
        samples++;
        for (int index = 0; index < OUTPUT_BITS; index++) begin
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1 && !unknown_seen[index]) begin
                unknown_seen[index] = 1'b1;
                $display("# unknown: %s is %b at %0t ps (reset %s)", bit_name(index), outputs[index], $time,
                         rst_n === 1'b0 ? "asserted" : "released");
            end
        end
    endtask

    always @(ref_clk) sample();
    always @(outputs) sample();

    initial begin
        #(2 * (RESET_CYCLES + RUN_CYCLES) * REF_HALF_PS);
        $display("# FB %s: %0d samples over %0d REF cycles in reset and %0d after release", fb_mode, samples,
                 RESET_CYCLES, RUN_CYCLES);
        if (fb_mode == "absent" && (err !== 1'b1 || lock !== 1'b0))
            $display("# check failed: FB absent ends with err %b and lock %b, not 1 and 0", err, lock);
        $display("reset_unknowns = %0d", $countones(unknown_seen));
        $finish;
    end

endmodule
