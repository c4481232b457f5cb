"""AMBRA sizes, draws and checks a read sense amplifier with built-in self-test."""

__version__ = "0.1.0"
