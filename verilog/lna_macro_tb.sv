// LNA macro pin model testbench

`timescale 1ns / 1ps

module lna_macro_tb;

    logic en1_level, st1_level, fn1_level, en2_level, st2_level, fn2_level;
    logic vdd_level, vss_level;

    wire en1 = en1_level;
    wire st1 = st1_level;
    wire fn1 = fn1_level;
    wire en2 = en2_level;
    wire st2 = st2_level;
    wire fn2 = fn2_level;
    wire vdd = vdd_level;
    wire vss = vss_level;
    wire lg, src, drain, rfout, ibias;

    lna_macro dut (
        .lg(lg),
        .src(src),
        .drain(drain),
        .rfout(rfout),
        .en1(en1),
        .st1(st1),
        .fn1(fn1),
        .en2(en2),
        .st2(st2),
        .fn2(fn2),
        .ibias(ibias)
`ifdef USE_POWER_PINS
        ,
        .vdd(vdd),
        .vss(vss)
`endif
    );

    // Name the decoded mode, or none, several or unknown
    function automatic string decoded_mode();
        logic [8:0] hot;
        hot = {dut.hg_fp, dut.fp35, dut.fp30, dut.fp25, dut.lg_fp,
               dut.mg_mp, dut.mp25, dut.lg_mp, dut.lg_lp};
        if ($isunknown(hot))
            return "unknown";
        case (hot)
            9'b100000000: return "hg_fp";
            9'b010000000: return "fp35";
            9'b001000000: return "fp30";
            9'b000100000: return "fp25";
            9'b000010000: return "lg_fp";
            9'b000001000: return "mg_mp";
            9'b000000100: return "mp25";
            9'b000000010: return "lg_mp";
            9'b000000001: return "lg_lp";
            9'b000000000: return "none";
            default: return "several";
        endcase
    endfunction

    // Level of a pin from its table character
    function automatic logic level(byte character);
        case (character)
            "0": return 1'b0;
            "1": return 1'b1;
            "z": return 1'bz;
            default: return 1'bx;
        endcase
    endfunction

    // Icarus 12 reads a line only into a vector, which is then copied to a string
    logic [8*200-1:0] line_buffer;
    string table_path, line, supply, code, mode, last_supply, got_mode;
    int table_file, fields, valid, units_on, half_units, checked, skipped, differ, garbled, block;

    // Apply one row of the table and compare the decode with it
    task automatic check_row(string row);
        fields = $sscanf(row, "%s %s %s %d %d %d", supply, code, mode, valid, units_on, half_units);
        if (fields != 6 || supply.len() != 2 || code.len() != 6) begin
            $display("lna_macro_tb: garbled row: %s", row);
            garbled++;
        end else begin

            // Report each supply state as it ends
            if (supply != last_supply) begin
                if (last_supply != "")
                    $display("lna_macro_tb: supply %s done, %0d rows", last_supply, block);
                last_supply = supply;
                block = 0;
            end
            block++;

`ifndef USE_POWER_PINS
            // Skip rows without power, which need the power pins
            if (supply != "10")
                skipped++;
            else
`endif
                apply_and_compare();
        end
    endtask

    task automatic apply_and_compare();

        // Apply the row's pins and let them settle
        vdd_level = level(supply[0]);
        vss_level = level(supply[1]);
        en1_level = level(code[0]);
        st1_level = level(code[1]);
        fn1_level = level(code[2]);
        en2_level = level(code[3]);
        st2_level = level(code[4]);
        fn2_level = level(code[5]);
        #1;

        // Compare the decode with the row
        checked++;
        got_mode = decoded_mode();
        if (got_mode != mode || dut.code_valid !== valid[0] || dut.units_on !== units_on[2:0]
                || dut.output_half_units !== half_units[3:0]) begin
            $display("MISMATCH supply %s code %s: mode %s valid %b units on %0d half-units out %0d, expected %s %0d %0d %0d",
                     supply, code, got_mode, dut.code_valid, dut.units_on, dut.output_half_units,
                     mode, valid, units_on, half_units);
            differ++;
        end
        if (lg !== 1'bz || src !== 1'bz || drain !== 1'bz || rfout !== 1'bz || ibias !== 1'bz) begin
            $display("MISMATCH supply %s code %s: the model drives an RF or bias pin", supply, code);
            differ++;
        end
    endtask

    initial begin
        checked = 0;
        skipped = 0;
        differ = 0;
        garbled = 0;
        block = 0;
        last_supply = "";

        // Open the expected table
        if (!$value$plusargs("table=%s", table_path)) begin
            $display("lna_macro_tb: no +table=PATH given");
            $display("RESULT FAIL checked=0 skipped=0 differ=0 garbled=1");
            $finish;
        end
        table_file = $fopen(table_path, "r");
        if (table_file == 0) begin
            $display("lna_macro_tb: cannot open %s", table_path);
            $display("RESULT FAIL checked=0 skipped=0 differ=0 garbled=1");
            $finish;
        end
`ifdef USE_POWER_PINS
        $display("lna_macro_tb: reading %s, with power pins", table_path);
`else
        $display("lna_macro_tb: reading %s, without power pins", table_path);
`endif

        while ($fgets(line_buffer, table_file) != 0) begin
            line = line_buffer;
            if (line.len() > 0 && line[0] != "#" && line[0] != "\n")
                check_row(line);
        end
        $fclose(table_file);
        if (last_supply != "")
            $display("lna_macro_tb: supply %s done, %0d rows", last_supply, block);

        // Close with the result line
        if (differ == 0 && garbled == 0 && checked > 0)
            $display("RESULT PASS checked=%0d skipped=%0d differ=0 garbled=0", checked, skipped);
        else
            $display("RESULT FAIL checked=%0d skipped=%0d differ=%0d garbled=%0d", checked, skipped, differ, garbled);
        $finish;
    end

endmodule
