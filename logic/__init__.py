"""Ullsift control logic benches"""
