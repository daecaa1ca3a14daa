"""Minimal libngspice session over ctypes."""

import ctypes
import os

LIBRARY = os.environ.get("NGSPICE_LIBRARY", "/usr/local/lib/libngspice.so")

# Settings for every ngspice run of the project, in the trim session and in a converter run's
# .spiceinit. One thread a run. Each kit MOSFET is a subcircuit that holds all its size bins as
# models, and ngspice copies every bin for every instance, so the load time grows with the square
# of the device count (two minutes for the whole macro); the hs behaviour drops the unused bins
# after flattening (nine seconds). wnflag=0 keeps the default bin choice by W, should a device
# ever use nf.
SETTINGS = ("set num_threads=1", "set ngbehavior=hs", "set wnflag=0")


class VectorInfo(ctypes.Structure):
    _fields_ = [
        ("v_name", ctypes.c_char_p),
        ("v_type", ctypes.c_int),
        ("v_flags", ctypes.c_short),
        ("v_realdata", ctypes.POINTER(ctypes.c_double)),
        ("v_compdata", ctypes.c_void_p),
        ("v_length", ctypes.c_int),
    ]


SendChar = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
SendStat = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
ControlledExit = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                                  ctypes.c_int, ctypes.c_void_p)


class NgspiceError(RuntimeError):
    pass


class Ngspice:
    """One shared-library instance; ngspice keeps global state, so use one per process."""

    _instance = None

    def __init__(self, library=LIBRARY):
        self.lib = ctypes.CDLL(library)
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.lib.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        self.lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
        self.lines = []
        self.exited = False
        # keep the callbacks referenced for the life of the library
        self._send_char = SendChar(self._on_char)
        self._send_stat = SendStat(lambda *args: 0)
        self._exit = ControlledExit(self._on_exit)
        self.lib.ngSpice_Init(self._send_char, self._send_stat, self._exit, None, None, None, None)

    @classmethod
    def shared(cls):
        if cls._instance is None:
            cls._instance = cls()
        return cls._instance

    def _on_char(self, text, ident, user):
        self.lines.append(text.decode(errors="replace"))
        return 0

    def _on_exit(self, status, unload, quit_, ident, user):
        self.exited = True
        return 0

    def command(self, text):
        start = len(self.lines)
        if self.lib.ngSpice_Command(text.encode()) != 0 or self.exited:
            raise NgspiceError(f"ngspice refused {text!r}: " + " | ".join(self.lines[start:])[-800:])
        return self.lines[start:]

    def load(self, deck_lines):
        start = len(self.lines)
        array = (ctypes.c_char_p * (len(deck_lines) + 1))()
        array[:-1] = [line.encode() for line in deck_lines]
        array[-1] = None
        if self.lib.ngSpice_Circ(array) != 0 or self.exited:
            raise NgspiceError("ngspice could not load the deck: " + " | ".join(self.lines[start:])[-800:])
        errors = [line for line in self.lines[start:] if "error" in line.lower()]
        if errors:
            raise NgspiceError("errors while loading the deck: " + " | ".join(errors)[-800:])

    def value(self, name):
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info or info.contents.v_length < 1 or not info.contents.v_realdata:
            raise NgspiceError(f"no vector {name!r}")
        return info.contents.v_realdata[0]

    def vector(self, name):
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info or info.contents.v_length < 1 or not info.contents.v_realdata:
            raise NgspiceError(f"no vector {name!r}")
        return [info.contents.v_realdata[index] for index in range(info.contents.v_length)]
