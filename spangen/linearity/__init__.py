"""Linearity"""
