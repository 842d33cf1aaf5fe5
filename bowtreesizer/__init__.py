"""Sizing of leakage-based temperature sensors on SKY130."""
