// Phase table of the sequencer outputs, shared by its testbenches.
typedef enum {NONE, READ, WRITE} access_t;

function automatic logic [3:0] table_row(access_t kind, int phase);
    // {PRE_B, WLEN, SAE, WEN}
    if (kind == READ)
        case (phase)
            0: return 4'b1100;
            1, 2: return 4'b1010;
            default: return 4'b0000;
        endcase
    if (kind == WRITE)
        case (phase)
            0, 1, 2: return 4'b1101;
            3: return 4'b1001;
            default: return 4'b0000;
        endcase
    return 4'b0000;
endfunction
