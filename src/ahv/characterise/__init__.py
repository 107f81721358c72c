"""Cell characterisation"""
