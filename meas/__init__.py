"""Measurements on ngspice results for the sign-off benches"""
