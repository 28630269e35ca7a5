"""Schematics for xschem"""
