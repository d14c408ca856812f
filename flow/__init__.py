"""Flow bench for the control logic"""
