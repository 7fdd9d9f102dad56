"""Measurements that read ngspice results for nunitsteer."""
