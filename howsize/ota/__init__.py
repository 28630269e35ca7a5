"""Folded-cascode OTA"""
