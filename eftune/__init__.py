"""Sized and drawn master-slave flip-flops for SKY130."""

__version__ = "0.1.0"
