"""The first-generation row's transistors (gilt_ramp/gen1): their own table, generated and read
back by gilt_ramp/devices.DeviceSet under build/devices_gen1/."""
from . import template as T
from ..devices import Device, DeviceSet  # noqa: F401  (Device: the type load() returns)

# name: (kit device, finger width um, fingers, gate contact: "top" or "bottom")
DEVICES = {
    "npass1": ("sg13_lv_nmos", T.NMOS_FINGER_W, 1, "bottom"),  # pass-gate NMOS, gate contact below
    "ppass1": ("sg13_lv_pmos", T.PMOS_FINGER_W, 1, "top"),     # pass-gate PMOS, gate contact above
    "npass2": ("sg13_lv_nmos", T.NMOS_FINGER_W, 2, "bottom"),  # series pass-gate NMOS, 2 fingers
    "ppass2": ("sg13_lv_pmos", T.PMOS_FINGER_W, 2, "top"),
    "nclamp": ("sg13_lv_nmos", T.CLAMP_W, 1, "top"),           # clamp NMOS, gate contact above
    "pclamp": ("sg13_lv_pmos", T.CLAMP_W, 1, "bottom"),        # clamp PMOS, gate contact below
}

DEVICE_SET = DeviceSet(DEVICES, "devices_gen1", T.L)
generate = DEVICE_SET.generate
load = DEVICE_SET.load
