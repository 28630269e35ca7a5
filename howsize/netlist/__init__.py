"""Netlists and sizes shared by every view"""
