// Typed out by rtl/trim_table_sv.py from rtl/kakri_trim.hex: edit the table and rerun it.
function automatic logic [5:0] trim_code(input logic [3:0] trim);
    case (trim)
        4'd0: trim_code = 6'd4;
        4'd1: trim_code = 6'd6;
        4'd2: trim_code = 6'd8;
        4'd3: trim_code = 6'd10;
        4'd4: trim_code = 6'd12;
        4'd5: trim_code = 6'd14;
        4'd6: trim_code = 6'd17;
        4'd7: trim_code = 6'd20;
        4'd8: trim_code = 6'd23;
        4'd9: trim_code = 6'd26;
        4'd10: trim_code = 6'd30;
        4'd11: trim_code = 6'd34;
        4'd12: trim_code = 6'd39;
        4'd13: trim_code = 6'd44;
        4'd14: trim_code = 6'd50;
        4'd15: trim_code = 6'd56;
        default: trim_code = 6'd0;
    endcase
endfunction
