"""gazlet SKY130 analog blocks"""

__version__ = "0.1.0"
