// Reset test of poise_logic: every input driven, RST_N low then released; an X or Z on any
// output from the release on fails. The run also reads every register and starts the sequencer,
// so the outputs are checked through calibration as well; the reads are checked against the
// map's reset values. +dead holds CLK_DIV still.

module rtl_reset_tb;

    logic        CLK_REF = 1'b0, RST_N = 1'bx, CLK_DIV = 1'b0;
    logic        dead;
    logic        PSEL = 1'b0, PENABLE = 1'b0, PWRITE = 1'b0, VHI = 1'b0, VLO = 1'b0;
    logic [7:0]  PADDR = '0;
    logic [31:0] PWDATA = '0;
    logic [31:0] PRDATA;
    logic        PREADY, PSLVERR, EN, FORCE, OE, LOCK;
    logic [3:0]  BAND, P;
    logic [5:0]  ICP;
    logic [1:0]  FSEL;

    poise_logic dut (.*);

    // 100 MHz reference, 77 MHz divider output with no fixed phase to it
    always #5.0 CLK_REF = ~CLK_REF;
    always #6.5 CLK_DIV = dead ? 1'b0 : ~CLK_DIV;

    logic        released = 1'b0;
    int unsigned checks = 0, failures = 0;

    // every output, at both clock edges, after the release
    logic [62:0] outputs;
    assign outputs = {PRDATA, PREADY, PSLVERR, EN, BAND, ICP, FORCE, FSEL, OE, P, LOCK};

    task automatic check(input string where);
        checks++;
        if ($isunknown(outputs)) begin
            failures++;
            if (failures <= 10)
                $display("unknown output at %0t ns (%s): %b", $time, where, outputs);
        end
    endtask

    always @(posedge CLK_REF) if (released) check("CLK_REF");
    always @(negedge CLK_REF) if (released) check("CLK_REF fall");
    always @(posedge CLK_DIV) if (released) check("CLK_DIV");

    logic [31:0] read_value;

    task automatic access(input logic write, input logic [7:0] address, input logic [31:0] data);
        @(negedge CLK_REF);
        PSEL = 1'b1; PWRITE = write; PADDR = address; PWDATA = data; PENABLE = 1'b0;
        @(negedge CLK_REF);
        PENABLE = 1'b1;
        @(posedge CLK_REF);
        read_value = PRDATA;
        @(negedge CLK_REF);
        PSEL = 1'b0; PENABLE = 1'b0; PWRITE = 1'b0;
    endtask

    // reset values of the register map (doc: "Registers")
    function automatic logic [31:0] reset_value(input logic [7:0] address);
        case (address)
            8'h00:   return 32'h504F0001;
            8'h08:   return 32'h00800000;
            8'h0C:   return 32'h00001000;
            8'h10:   return 32'h00000040;
            8'h14:   return 32'h00010000;
            8'h18:   return 32'h00002000;
            8'h24:   return 32'h0000097E;
            default: return 32'h00000000;
        endcase
    endfunction

    initial begin
        // unknown at power-up, then reset held over both clocks with the inputs quiet
        dead = $test$plusargs("dead");
        #1;
        RST_N = 1'b0;
        #94;
        RST_N = 1'b1;
        #0.001;
        released = 1'b1;
        check("release");

        // idle
        repeat (200) @(posedge CLK_REF);

        // every address read, against its reset value
        for (int a = 0; a < 256; a += 4) begin
            access(1'b0, 8'(a), '0);
            checks++;
            if (read_value !== reset_value(8'(a))) begin
                failures++;
                $display("address 0x%02h reads 0x%08h after reset, not 0x%08h", a, read_value,
                         reset_value(8'(a)));
            end
        end

        // start: bias, release of CLK_DIV, the first calibration points
        access(1'b1, 8'h04, 32'h1);
        repeat (4000) @(posedge CLK_REF);
        VHI = 1'b1;
        repeat (50) @(posedge CLK_REF);
        VHI = 1'b0;
        VLO = 1'b1;
        repeat (50) @(posedge CLK_REF);
        VLO = 1'b0;
        access(1'b1, 8'h04, 32'h0);
        repeat (100) @(posedge CLK_REF);

        if (checks < 8000)
            $display("FAIL: only %0d checks", checks);
        else if (failures != 0)
            $display("FAIL: %0d of %0d checks saw an unknown output or a wrong reset value",
                     failures, checks);
        else
            $display("PASS: %0d checks, no unknown output", checks);
        $finish;
    end

endmodule
