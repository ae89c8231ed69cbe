// ==============================================================================
// tb_inl.sv   Self-checking testbench of the INL measurement
// ==============================================================================

`timescale 1ns / 1ps

module tb_inl;

    logic        seen [3];
    logic [10:0] dout [3];
    logic [2:0]  dfrac [3];
    logic        err [3];
    logic [15:0] inl_sixteenths;
    logic        fail;
    logic [4:0]  reason;

    lacramp_inl dut (
        .SEEN_040       (seen[0]),
        .DOUT_040       (dout[0]),
        .DFRAC_040      (dfrac[0]),
        .ERR_040        (err[0]),
        .SEEN_065       (seen[1]),
        .DOUT_065       (dout[1]),
        .DFRAC_065      (dfrac[1]),
        .ERR_065        (err[1]),
        .SEEN_090       (seen[2]),
        .DOUT_090       (dout[2]),
        .DFRAC_090      (dfrac[2]),
        .ERR_090        (err[2]),
        .INL_SIXTEENTHS (inl_sixteenths),
        .FAIL           (fail),
        .REASON         (reason)
    );

    int passed = 0;
    int failed = 0;

    task automatic report(input string name, input logic ok, input string detail);
        if (ok) begin
            passed++;
            $display("PASS %s", name);
        end else begin
            failed++;
            $display("FAIL %s %s", name, detail);
        end
    endtask

    // atoi is not used, because it drops the sign in this simulator.
    function automatic int to_integer(input string text);
        int result;
        result = 0;
        for (int i = (text[0] == "-") ? 1 : 0; i < text.len(); i++)
            result = 10 * result + (text[i] - "0");
        return (text[0] == "-") ? -result : result;
    endfunction

    function automatic int reason_bit(input string text);
        if (text == "missing") return 0;
        if (text == "error")   return 1;
        if (text == "timeout") return 2;
        if (text == "unknown") return 3;
        if (text == "order")   return 4;
        return -1;
    endfunction

    // ------------------------------------------------------------------------------
    // Known answers
    // ------------------------------------------------------------------------------

    task automatic set_code(input int index, input string dout_text, input string dfrac_text,
                            input string err_text);
        seen[index]  = (dout_text != "-");
        dout[index]  = (dout_text == "-") ? 11'd0
                     : (dout_text == "x") ? 11'b000_0000_x000
                     : 11'(to_integer(dout_text));
        dfrac[index] = 3'(to_integer(dfrac_text));
        err[index]   = (err_text == "z") ? 1'bz : (err_text == "1");
    endtask

    // Strings are read one variable each, because this simulator cannot scan
    // into an array of strings.
    task automatic run_cases(input string path);
        int    file, count, line_number, expected, which;
        string line, name, expect_text;
        string dout_040, dfrac_040, err_040;
        string dout_065, dfrac_065, err_065;
        string dout_090, dfrac_090, err_090;
        logic  ok;

        file = $fopen(path, "r");
        if (file == 0) begin
            report("inl_cases_file", 1'b0, path);
            return;
        end
        line_number = 0;
        while ($fgets(line, file) != 0 && line_number < 1000) begin
            line_number++;
            count = $sscanf(line, "%s %s %s %s %s %s %s %s %s %s %s", name,
                            dout_040, dfrac_040, err_040, dout_065, dfrac_065, err_065,
                            dout_090, dfrac_090, err_090, expect_text);
            if (count <= 0 || name[0] == "#")
                continue;
            if (count != 11) begin
                report($sformatf("inl_cases_line_%0d", line_number), 1'b0, "garbled case line");
                continue;
            end

            set_code(0, dout_040, dfrac_040, err_040);
            set_code(1, dout_065, dfrac_065, err_065);
            set_code(2, dout_090, dfrac_090, err_090);
            #1;

            which = reason_bit(expect_text);
            if (which >= 0) begin
                ok = (fail === 1'b1) && (reason[which] === 1'b1);
            end else begin
                expected = to_integer(expect_text);
                ok = (fail === 1'b0) && ($signed(inl_sixteenths) === 16'(expected));
            end
            report(name, ok, $sformatf("got fail %b reason %b inl %0d / 16", fail, reason,
                                       $signed(inl_sixteenths)));
        end
        $fclose(file);
    endtask

    // ------------------------------------------------------------------------------
    // Main
    // ------------------------------------------------------------------------------

    string path;

    initial begin
        if (!$value$plusargs("cases=%s", path))
            path = "tests/cases/inl_cases.txt";
        run_cases(path);
        $display("tb_inl: %0d passed, %0d failed", passed, failed);
        $finish(0);
    end

endmodule
