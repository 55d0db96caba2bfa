# Noisy stand-in for the SG13_dev PCell library

import ctypes
import os
import sys

import pya


def report(where):
    print(f"noisy print at {where}")
    sys.stdout.write(f"noisy sys.stdout at {where}\n")
    os.write(1, f"noisy fd 1 at {where}\n".encode())
    pya.Logger.warn(f"noisy logger at {where}")

    # Print through C stdio last, so the line is still in the C buffer on return
    # (klayout's Logger flushes that buffer after each warning)
    ctypes.CDLL(None).printf(f"noisy C printf at {where}\n".encode())


class Resistor(pya.PCellDeclarationHelper):
    def __init__(self):
        super().__init__()
        self.param("w", self.TypeString, "width", default="1u")

    def produce_impl(self):
        report("creation")
        self.cell.shapes(self.layout.layer(8, 0)).insert(pya.Box(0, 0, 1000, 1000))


class Devices(pya.Library):
    def __init__(self):
        self.description = "noisy stand-in for SG13_dev"
        self.layout().register_pcell("rppd", Resistor())
        self.register("SG13_dev")


report("import")
Devices()
