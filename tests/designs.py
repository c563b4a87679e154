from dataclasses import replace

from dawn_gyrator.design import Mim


def resized(design, fingers, side):
    """The design with F fingers per M1 and M2 unit, 2F on each M3 unit, and square MiM halves of the given side."""
    devices = dict(design.devices)
    for key, count in (("m1", fingers), ("m3", 2 * fingers), ("m2", fingers)):
        devices[key] = replace(devices[key], fingers=count)
    return replace(design, devices=devices, mim=Mim(w=side, l=side))
