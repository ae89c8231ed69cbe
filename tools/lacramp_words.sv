// ==============================================================================
// lacramp_words.sv   Command-line decode of a fine and calibration word
// ==============================================================================

`timescale 1ns / 1ps

module lacramp_words;

    logic [5:0]  kf;
    logic [24:0] fine;
    logic [24:0] cal;
    logic [10:0] dout;
    logic [2:0]  dfrac;
    logic        err;
    logic [9:0]  nf;
    logic [9:0]  ncal;

    lacramp_code code (
        .KF    (kf),
        .FINE  (fine),
        .CAL   (cal),
        .DOUT  (dout),
        .DFRAC (dfrac),
        .ERR   (err),
        .NF    (nf),
        .NCAL  (ncal)
    );

    // ------------------------------------------------------------------------------
    // Argument parsing
    // ------------------------------------------------------------------------------

    function automatic logic word_ok(input string text);
        if (text.len() != 25)
            return 1'b0;
        for (int i = 0; i < 25; i++)
            if (text[i] != "0" && text[i] != "1")
                return 1'b0;
        return 1'b1;
    endfunction

    function automatic logic [24:0] word_bits(input string text);
        logic [24:0] bits;
        for (int i = 0; i < 25; i++)
            bits[24 - i] = (text[i] == "1");
        return bits;
    endfunction

    function automatic logic number_ok(input string text);
        if (text.len() == 0 || text.len() > 2)
            return 1'b0;
        for (int i = 0; i < text.len(); i++)
            if (text[i] < "0" || text[i] > "9")
                return 1'b0;
        return 1'b1;
    endfunction

    string fine_text;
    string cal_text;
    string kf_text;
    logic  has_kf;
    int    number;

    initial begin
        if (!$value$plusargs("fine=%s", fine_text))
            $fatal(1, "missing +fine=BITS");
        if (!$value$plusargs("cal=%s", cal_text))
            $fatal(1, "missing +cal=BITS");
        if (!word_ok(fine_text))
            $fatal(1, "fine word '%s' is not 25 binary digits", fine_text);
        if (!word_ok(cal_text))
            $fatal(1, "calibration word '%s' is not 25 binary digits", cal_text);
        has_kf = $value$plusargs("kf=%s", kf_text);
        if (has_kf && !number_ok(kf_text))
            $fatal(1, "kf '%s' is not a number from 0 to 63", kf_text);

        fine = word_bits(fine_text);
        cal  = word_bits(cal_text);
        number = has_kf ? kf_text.atoi() : 0;
        if (number > 63)
            $fatal(1, "kf '%s' is not a number from 0 to 63", kf_text);
        kf = number[5:0];
        #1;

        $display("nf = %0d", nf);
        $display("ncal = %0d", ncal);
        $display("err = %0d", err);
        if (has_kf)
            $display("code = %0.3f", $itor(dout) + $itor($signed(dfrac)) / 8.0);
        $finish(0);
    end

endmodule
