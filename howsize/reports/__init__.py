"""Readers of simulation and sign-off results"""
