"""ermdutysynth bring-up code and its ctypes binding."""

from .bringup import Bringup, BringupError, BuildError, build_library
