"""Converter blocks"""
