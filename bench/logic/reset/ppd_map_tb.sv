// ==============================================================================
// ppd_map_tb.sv        PPD encoder and decoder against the eight-row map
// ==============================================================================

module ppd_map_tb;

    import menip_pkg::*;

    // Pair symbols (O, E) of the map, +1, 0 or -1
    function automatic int map_odd(input int abc);
        case (abc)
            7, 6:    return +1;
            5, 4, 1: return 0;
            default: return -1;
        endcase
    endfunction

    function automatic int map_even(input int abc);
        case (abc)
            3, 1:    return +1;
            7, 5, 2: return 0;
            default: return -1;
        endcase
    endfunction

    initial begin
        int mismatches;
        mismatches = 0;
        for (int abc = 0; abc < 8; abc++) begin
            logic [3:0] wires;
            logic [2:0] decoded;
            int         odd, even;
            wires = ppd_encode(abc[2], abc[1], abc[0]);
            odd   = int'(wires[0]) - int'(wires[1]);
            even  = int'(wires[2]) - int'(wires[3]);

            // (1,1) on a pair, a wrong symbol, or a wrong decode each count
            if (wires[0] && wires[1]) mismatches++;
            if (wires[2] && wires[3]) mismatches++;
            if (odd != map_odd(abc) || even != map_even(abc)) mismatches++;
            decoded = ppd_decode(odd > 0, odd >= 0, even > 0, even >= 0);
            if ({decoded[0], decoded[1], decoded[2]} != 3'(abc)) mismatches++;
        end
        $display("ppd_map_mismatches = %0d", mismatches);
        $finish;
    end

endmodule
