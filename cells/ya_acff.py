import hdl21 as h
from hdl21.prefix import µ
from ihp_hdl21 import IhpMosParams
from ihp_hdl21.primitives import LV_NMOS, LV_PMOS

# rising-edge D flip-flop; IQ is the state that CK's rising edge loads from D
FUNCTION = {"Q": "IQ"}
THREE_STATE = {}
FLIP_FLOP = {"IQ": {"clocked_on": "CK", "next_state": "D"}}
CRITICAL = [("m", "mb"), ("s", "sb")]

LENGTH = 0.13 * µ
WIDTHS = {
    1: {
        "input_p": 0.80, "input_n": 0.50, "true_p": 1.24, "true_n": 0.90,
        "pass": 0.45,
        "master_p": 0.75, "master_n": 0.75, "coupling": 0.80,
        "slave_pass": 0.50, "slave_p": 0.30, "slave_n": 0.40,
        "output_p": 1.12, "output_n": 0.74,
    },
}


def module(drive):
    width = WIDTHS[drive]

    def nmos(name):
        return LV_NMOS(IhpMosParams(w=width[name] * µ, l=LENGTH))

    def pmos(name):
        return LV_PMOS(IhpMosParams(w=width[name] * µ, l=LENGTH))

    cell = h.Module(name=f"ya_acff_x{drive}")
    cell.D = h.Input()
    cell.CK = h.Input()
    cell.Q = h.Output()
    cell.VDD = h.Inout()
    cell.VSS = h.Inout()
    for name in ("dn", "dt", "m", "mb", "xm", "xmb", "s", "sb"):
        setattr(cell, name, h.Signal())

    # data complement and true data, so that D drives gates only
    cell.pdi = pmos("input_p")(d=cell.dn, g=cell.D, s=cell.VDD, b=cell.VDD)
    cell.ndi = nmos("input_n")(d=cell.dn, g=cell.D, s=cell.VSS, b=cell.VSS)
    cell.pdt = pmos("true_p")(d=cell.dt, g=cell.dn, s=cell.VDD, b=cell.VDD)
    cell.ndt = nmos("true_n")(d=cell.dt, g=cell.dn, s=cell.VSS, b=cell.VSS)

    # master: PMOS pass transistors, open while CK is low
    cell.ppm = pmos("pass")(d=cell.m, g=cell.CK, s=cell.dt, b=cell.VDD)
    cell.ppmb = pmos("pass")(d=cell.mb, g=cell.CK, s=cell.dn, b=cell.VDD)

    # master loop; each pull-down runs through an adaptive-coupling transistor that the new data turns off
    cell.plm = pmos("master_p")(d=cell.m, g=cell.mb, s=cell.VDD, b=cell.VDD)
    cell.nlm = nmos("master_n")(d=cell.m, g=cell.mb, s=cell.xm, b=cell.VSS)
    cell.nacm = nmos("coupling")(d=cell.xm, g=cell.dn, s=cell.VSS, b=cell.VSS)
    cell.plmb = pmos("master_p")(d=cell.mb, g=cell.m, s=cell.VDD, b=cell.VDD)
    cell.nlmb = nmos("master_n")(d=cell.mb, g=cell.m, s=cell.xmb, b=cell.VSS)
    cell.nacmb = nmos("coupling")(d=cell.xmb, g=cell.dt, s=cell.VSS, b=cell.VSS)

    # slave: NMOS pass transistors, open while CK is high
    cell.nps = nmos("slave_pass")(d=cell.s, g=cell.CK, s=cell.m, b=cell.VSS)
    cell.npsb = nmos("slave_pass")(d=cell.sb, g=cell.CK, s=cell.mb, b=cell.VSS)
    cell.pls = pmos("slave_p")(d=cell.s, g=cell.sb, s=cell.VDD, b=cell.VDD)
    cell.nls = nmos("slave_n")(d=cell.s, g=cell.sb, s=cell.VSS, b=cell.VSS)
    cell.plsb = pmos("slave_p")(d=cell.sb, g=cell.s, s=cell.VDD, b=cell.VDD)
    cell.nlsb = nmos("slave_n")(d=cell.sb, g=cell.s, s=cell.VSS, b=cell.VSS)

    # output
    cell.pq = pmos("output_p")(d=cell.Q, g=cell.sb, s=cell.VDD, b=cell.VDD)
    cell.nq = nmos("output_n")(d=cell.Q, g=cell.sb, s=cell.VSS, b=cell.VSS)

    return cell
