"""Blocks built from the cells"""
