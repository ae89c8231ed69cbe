// ==============================================================================
// lacramp_inl_main.sv   Command-line INL from a file of three codes
// ==============================================================================

`timescale 1ns / 1ps

module lacramp_inl_main;

    logic        seen [3];
    logic [10:0] dout [3];
    logic [2:0]  dfrac [3];
    logic        err [3];
    logic [15:0] inl_sixteenths;
    logic        fail;
    logic [4:0]  reason;

    lacramp_inl inl (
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

    // ------------------------------------------------------------------------------
    // Field parsing
    // ------------------------------------------------------------------------------
    // Fields are checked character by character, because $sscanf reads "12x"
    // as 12 without complaint.

    function automatic logic integer_ok(input string text);
        int first;
        first = (text.len() > 1 && text[0] == "-") ? 1 : 0;
        if (text.len() == 0 || text.len() > 6)
            return 1'b0;
        for (int i = first; i < text.len(); i++)
            if (text[i] < "0" || text[i] > "9")
                return 1'b0;
        return 1'b1;
    endfunction

    // atoi is not used, because it drops the sign in this simulator.
    function automatic int to_integer(input string text);
        int result;
        result = 0;
        for (int i = (text[0] == "-") ? 1 : 0; i < text.len(); i++)
            result = 10 * result + (text[i] - "0");
        return (text[0] == "-") ? -result : result;
    endfunction

    function automatic int label_index(input string text);
        if (text == "040") return 0;
        if (text == "065") return 1;
        if (text == "090") return 2;
        return -1;
    endfunction

    // ------------------------------------------------------------------------------
    // Main
    // ------------------------------------------------------------------------------

    string path;
    string line;
    string label;
    string dout_text;
    string dfrac_text;
    string err_text;
    string extra;
    int    count;
    int    file;
    int    line_number;
    int    index;
    int    value;

    initial begin
        for (int i = 0; i < 3; i++) begin
            seen[i]  = 1'b0;
            dout[i]  = 11'd0;
            dfrac[i] = 3'd0;
            err[i]   = 1'b0;
        end

        if (!$value$plusargs("codes=%s", path))
            $fatal(1, "missing +codes=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open '%s'", path);

        // one line a code
        line_number = 0;
        while ($fgets(line, file) != 0 && line_number < 1000) begin
            line_number++;
            count = $sscanf(line, "%s %s %s %s %s", label, dout_text, dfrac_text, err_text, extra);
            if (count <= 0 || label[0] == "#")
                continue;
            if (count != 4)
                $fatal(1, "%s:%0d: expected LABEL DOUT DFRAC ERR", path, line_number);

            index = label_index(label);
            if (index < 0)
                $fatal(1, "%s:%0d: label '%s' is not 040, 065 or 090", path, line_number, label);
            if (seen[index])
                $fatal(1, "%s:%0d: label %s given twice", path, line_number, label);
            if (!integer_ok(dout_text) || !integer_ok(dfrac_text) || !integer_ok(err_text))
                $fatal(1, "%s:%0d: a field is not an integer", path, line_number);

            value = to_integer(dout_text);
            if (value < 0 || value > 2047)
                $fatal(1, "%s:%0d: DOUT %0d is outside 0 to 2047", path, line_number, value);
            dout[index] = 11'(value);

            value = to_integer(dfrac_text);
            if (value < -4 || value > 3)
                $fatal(1, "%s:%0d: DFRAC %0d is outside -4 to 3", path, line_number, value);
            dfrac[index] = 3'(value);

            value = to_integer(err_text);
            if (value != 0 && value != 1)
                $fatal(1, "%s:%0d: ERR %0d is not 0 or 1", path, line_number, value);
            err[index]  = value[0];
            seen[index] = 1'b1;
        end
        $fclose(file);
        #1;

        if (fail) begin
            for (int i = 0; i < 3; i++)
                if (!seen[i])
                    $display("code %s is missing", i == 0 ? "040" : i == 1 ? "065" : "090");
            if (reason[1]) $display("a code carries ERR");
            if (reason[2]) $display("a code is the timeout code 2047");
            if (reason[3]) $display("a code holds an unknown bit");
            if (reason[4]) $display("the 0.90 V code is not above the 0.40 V code");
            $fatal(1, "no INL from '%s'", path);
        end

        $display("inl_lsb = %0.4f", $itor($signed(inl_sixteenths)) / 16.0);
        $finish(0);
    end

endmodule
