"""Cell characterisation in ngspice"""
