"""Shelf filter"""
