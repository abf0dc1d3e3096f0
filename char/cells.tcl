# Characterisation description of the central cells

# A function or three_state expression uses pin names with ! & | ^ and
# parentheses. A three_state expression is true where the pin floats. An
# inout pin with a function is an output of its cell and, where another
# function names it, an input too. A pair of pins always holds opposite
# levels and switches together.
namespace eval ::char {
    variable cells {
        gasp_pred_drv {
            inputs {fire mc pred_n}
            outputs {
                pred {direction inout function "!(fire | mc)" three_state "pred_n & !fire & !mc"}
            }
        }
        gasp_and {
            inputs {mc_n pred succ}
            outputs {
                fire   {direction output function "pred & !succ & mc_n"}
                pred_n {direction output function "!pred"}
            }
        }
        gasp_succ_drv {
            inputs {fire succ_n}
            outputs {
                succ {direction inout function "fire" three_state "!fire & !succ_n"}
            }
        }
        cfg_latch_hvt {
            inputs {D G}
            outputs {
                Q   {direction output function "IQ"}
                Q_N {direction output function "IQN"}
            }
            latch {enable G data D state IQ inverse IQN}
        }
        lut_mux2 {
            inputs {A0 A1 S}
            outputs {
                Y {direction output function "(A0 & !S) | (A1 & S)"}
            }
        }
        sb_pass {
            inputs {EN EN_N}
            pairs {EN EN_N}
            outputs {
                A {direction inout function "B" three_state "!EN"}
                B {direction inout function "A" three_state "!EN"}
            }
        }
    }
}
