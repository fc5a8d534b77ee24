# ----------------------------------------------------------------------------
# flop.py  Master-slave flip-flops with SET_B and RESET_B
# ----------------------------------------------------------------------------

from poise.logic import build_cell
from poise.rules import RuleError

OUTPUTS = ("Q", "Q_N")


def build_flop(rules, params, placements=None):
    for key in ("set", "reset"):
        port = "SET_B" if key == "set" else "RESET_B"
        if params[key] != (port in params["ports"]):
            raise RuleError(f"{params['name']}: {key} = {str(params[key]).lower()} disagrees "
                            f"with the ports")
    return build_cell(rules, params, list(OUTPUTS), placements)
