"""kurstack: sizing, layout and sign-off of SKY130 op-amps on a 3.3 V rail."""

__version__ = "0.1.0"
