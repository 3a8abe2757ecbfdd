import hdl21 as h
from hdl21.prefix import µ
from ihp_hdl21 import IhpMosParams
from ihp_hdl21.primitives import LV_NMOS, LV_PMOS

FUNCTION = {"Y": "!A"}
THREE_STATE = {}
CRITICAL = []

LENGTH = 0.13 * µ
WIDTH = 0.74 * µ + "n"


def module(drive):
    cell = h.Module(name=f"ya_garbled_x{drive}")
    cell.A = h.Input()
    cell.Y = h.Output()
    cell.VDD = h.Inout()
    cell.VSS = h.Inout()
    cell.p = LV_PMOS(IhpMosParams(w=WIDTH, l=LENGTH))(d=cell.Y, g=cell.A, s=cell.VDD, b=cell.VDD)
    cell.n = LV_NMOS(IhpMosParams(w=WIDTH, l=LENGTH))(d=cell.Y, g=cell.A, s=cell.VSS, b=cell.VSS)
    return cell
