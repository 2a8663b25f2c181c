// ----------------------------------------------------------------------------
// nukcore_model_random.sv   seeded random numbers, same on every simulator
// ----------------------------------------------------------------------------
`timescale 1ns / 1fs

// Tasks rather than functions, because Icarus allows only inputs on a function.
package nukcore_model_random;

    // splitmix64; every block keeps its own state
    task automatic next(inout longint unsigned state, output longint unsigned value);
        state = state + 64'h9e37_79b9_7f4a_7c15;
        value = state;
        value = (value ^ (value >> 30)) * 64'hbf58_476d_1ce4_e5b9;
        value = (value ^ (value >> 27)) * 64'h94d0_49bb_1331_11eb;
        value = value ^ (value >> 31);
    endtask

    task automatic seed_state(input int seed, input int stream, output longint unsigned state);
        longint unsigned discard;

        state = {32'(seed), 32'(stream)};
        next(state, discard);
    endtask

    // Open interval (0, 1)
    task automatic uniform(inout longint unsigned state, output real value);
        longint unsigned bits;

        next(state, bits);
        value = (real'(bits >> 11) + 0.5) / 9007199254740992.0;
    endtask

    // Box-Muller, one draw a call
    task automatic gaussian(inout longint unsigned state, output real value);
        real first;
        real second;

        uniform(state, first);
        uniform(state, second);
        value = $sqrt(-2.0 * $ln(first)) * $cos(6.283185307179586 * second);
    endtask

endpackage
