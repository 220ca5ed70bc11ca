"""Device shorthands for the cell netlists. Runs in the Hdl21 environment."""

import hdl21 as h
from hdl21.prefix import µ

LENGTH = 0.13


def nmos(width, length=LENGTH):
    return h.Mos(tp=h.MosType.NMOS, family=h.MosFamily.CORE, w=width * µ, l=length * µ)


def pmos(width, length=LENGTH):
    return h.Mos(tp=h.MosType.PMOS, family=h.MosFamily.CORE, w=width * µ, l=length * µ)
