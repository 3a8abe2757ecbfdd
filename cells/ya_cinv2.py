import hdl21 as h
from hdl21.prefix import µ
from ihp_hdl21 import IhpMosParams
from ihp_hdl21.primitives import LV_NMOS, LV_PMOS

FUNCTION = {"Y": "!A"}
THREE_STATE = {"Y": "A ^ B"}
CRITICAL = []

LENGTH = 0.13 * µ
WIDTHS = {
    1: {"nmos": 0.74 * µ, "pmos": 1.12 * µ},
}


def module(drive):
    width = WIDTHS[drive]
    nmos = LV_NMOS(IhpMosParams(w=width["nmos"], l=LENGTH))
    pmos = LV_PMOS(IhpMosParams(w=width["pmos"], l=LENGTH))

    cell = h.Module(name=f"ya_cinv2_x{drive}")
    cell.A = h.Input()
    cell.B = h.Input()
    cell.Y = h.Output()
    cell.VDD = h.Inout()
    cell.VSS = h.Inout()
    cell.p1 = h.Signal()
    cell.n1 = h.Signal()

    # pull-up stack
    cell.pa = pmos(d=cell.p1, g=cell.A, s=cell.VDD, b=cell.VDD)
    cell.pb = pmos(d=cell.Y, g=cell.B, s=cell.p1, b=cell.VDD)

    # pull-down stack
    cell.nb = nmos(d=cell.Y, g=cell.B, s=cell.n1, b=cell.VSS)
    cell.na = nmos(d=cell.n1, g=cell.A, s=cell.VSS, b=cell.VSS)

    return cell
